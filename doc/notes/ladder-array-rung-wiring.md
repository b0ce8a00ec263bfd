# Ladder array rung wiring

## Failure

The first complete layout failed its own wiring check. Rung 4 carried 1.19 Ω more than half the wiring of leg 4, and rung 8 carried 1.11 Ω more than half of leg 8, against a limit of 1 Ω.

## Cause

Two pieces of wiring sat in the rungs alone. The rung metal resistor was joined to its stubs through via1 pads of 1.8 µm by 1.6 µm, 15 cuts each, which put 0.30 Ω at each end of every rung. The N4 bus, which crosses the common-centroid block, and the N8 bus were 4 µm wide, and their length from the rung to the leg end added 0.4 to 0.5 Ω to rungs 4 and 8.

## Fix

The pads are now as wide as the stubs (5.5 µm by 3 µm, 119 cuts, 0.04 Ω each), the N4 bus is 16 µm wide and the N8 and TAP buses 8 µm. Every rung is now within 0.51 Ω of half its leg, and the spread of the legs is 0.33 Ω.
