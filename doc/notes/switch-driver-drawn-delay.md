# Switch driver delay with drawn wiring

## Failure

The first drawn switch driver, extracted with resistance and capacitance and
driving one switch's gates (`signoff sim signoff/switch_driver.toml
switch_driver_gaps`), gave break-before-make gaps of 4.16 ns (on) and 4.29 ns
(off) at tt, against 2.31 ns and 2.44 ns for its schematic in the same bench.
At ss_cold they were 5.83 ns and 6.01 ns, and at sf_cold 5.41 ns and 5.69 ns,
over the 5 ns limit. An earlier floorplan, with the sense chain at the far end
of the cell from the NOR gate, also put 40 fF on PON and gave 5.60 ns off at tt.

## Cause

The delay stages (L = 2 um) and the GP sense stages (L = 1 um and 2 um) are
sized to be slow, and their nets drive only one small gate each. The drawn
nets NO1, NOFF, PS1, PS2 and PON each carry 7 fF to 9 fF of wiring, about as
much as the gate they feed. Removing the wiring of NO1 and NOFF alone from the
extracted netlist took 1.6 ns off the on gap, and removing that of PS1, PS2 and
PON took 1.5 ns off the off gap.

## Fix

The sense chain now sits next to the NOR gate, and GP, which is strong, runs
back to it. The stages were shortened for the drawn wiring: the two delay
stages from L = 2 um to 1.3 um, the two sense stages from 1 um to 0.6 um and
the last sense stage from 2 um to 1.2 um, the widths unchanged. The extracted
driver then gives these gaps in its own bench, with VS at the replica loop's
level of each corner and at its 0.75 V floor at the cold corners:

| Corner | VS (V) | On gap (ns) | Off gap (ns) |
|---|---|---|---|
| tt | 1.05 | 2.40 | 2.51 |
| ff_hot | 1.23 | 1.94 | 1.99 |
| ss_cold | 0.75 | 3.66 | 4.16 |
| sf_cold | 0.75 | 3.42 | 4.26 |
| fs_cold | 1.04 | 2.84 | 2.86 |

The schematic alone now gives shorter gaps than these, so every bench of the
macro simulates the driver extracted.
