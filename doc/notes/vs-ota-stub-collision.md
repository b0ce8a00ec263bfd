# Metal4 stubs meeting in a shared channel of the amplifier

## Failure

The first draw of the compact vs_ota failed DRC with 12 Magic met4.2 errors and 1 KLayout m4.2 error (metal4 closer than 0.3 um) in the channel between the bottom row and the loads.

## Cause

In the compact floorplan the small NMOS and PMOS devices share a channel with the loads above them. The inverter's ENB stub came up at x = 7.6 um and the first load's VSS stub came down at x = 6.3 um, 0.13 um apart, and their tracks made the two stubs overlap in height.

## Fix

The loads' row is placed first. Every other row is placed against the row beside it that is already placed, and each device is moved right in 0.5 um steps until none of its stubs into the shared channel is within 1.8 um of a stub of another net from the other side.
