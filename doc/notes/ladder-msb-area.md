# DNL stretch row and the MSB leg area

## Failure

The stretch row for DNL (±0.5 LSB) was missed in 4 of 100 sign-off runs and in 7 of the 200 samples of the long sweep at ff_hot (`make sweep-dnl`), worst 0.709 LSB in sample 127, every time at the 512 carry. The binding row (±0.9 LSB) held in every sample.

## Cause

The 512 carry compares the MSB leg with the whole ladder below it through the rung from N8 to TAP, so the mismatch of leg 9, leg 8 and rung 9 sets it. The nodal Monte Carlo of the dac10 architecture (section "Larger MSB legs") with the sign-off models' body mismatch (0.0206/√(W·L)) puts the sigma of the carry at about 0.22 LSB with units of four segments, and the worst of 20 samples above 0.5 LSB in 29 % of 20-sample runs. The draws also move with the netlist, since every added device takes its own mismatch draw.

## Fix

Legs 9 and 8 and rung 9 are built at four times the area. Each of their 20 kΩ halves is two strings of eight segments in parallel, which keeps the resistance, and halves the body and head mismatch. The same Monte Carlo gives a median worst-of-20 DNL of 0.23 LSB with all three enlarged, and leaves 2.5 % of 20-sample runs above 0.5 LSB when the rung keeps its unit area. The 60 added segments and 60 more dummies widen the array from 66 to 96 columns, all in the common-centroid block, and the array grows from 415 µm by 497 µm to 601 µm by 531 µm (Ladder array layout has the floorplan).

## Result

The long sweep (`make sweep-dnl SWEEP_JOBS=2`, 200 samples at ff_hot on the extracted array) now gives a worst DNL of 0.350 LSB (sample 166, at the 512 carry), a median of 0.112 LSB and no sample over 0.5 LSB. The table is `doc/sweeps/linearity_ff_hot_200.md`.
