# DNL stretch row and the MSB leg area

## Failure

The stretch row for DNL (±0.5 LSB) was missed in 4 of 100 sign-off runs and in 7 of the 200 samples of the long sweep at ff_hot (`make sweep-dnl`), worst 0.709 LSB in sample 127, every time at the 512 carry. The binding row (±0.9 LSB) held in every sample.

## Cause

The 512 carry compares the MSB leg with the whole ladder below it through the rung from N8 to TAP, so the mismatch of leg 9, leg 8 and rung 9 sets it. The nodal Monte Carlo of the dac10 architecture (section "Larger MSB legs") with the sign-off models' body mismatch (0.0206/√(W·L)) puts the sigma of the carry at about 0.22 LSB with units of four segments, and the worst of 20 samples above 0.5 LSB in 29 % of 20-sample runs. The draws also move with the netlist, since every added device takes its own mismatch draw.

## Fix

Legs 9 and 8 and rung 9 are built at four times the area. Each of their 20 kΩ halves is two strings of eight segments in parallel, which keeps the resistance, and halves the body and head mismatch. The same Monte Carlo gives a median worst-of-20 DNL of 0.23 LSB with all three enlarged, and leaves 2.5 % of 20-sample runs above 0.5 LSB when the rung keeps its unit area. The 60 added segments and 60 more dummies widen the array from 66 to 96 columns, all in the common-centroid block, and the array grows from 415 µm by 497 µm to 601 µm by 531 µm (Ladder array layout has the floorplan).

## Result

The long sweep (`make sweep-dnl SWEEP_JOBS=2`, 200 samples at ff_hot on the extracted array) now gives a worst DNL of 0.350 LSB (sample 166, at the 512 carry), a median of 0.112 LSB and no sample over 0.5 LSB. The table is `doc/sweeps/linearity_ff_hot_200.md`.

The 20-sample runs (`signoff sim signoff/dac10.toml linearity --corner CORNER --samples 20 -j 2`) give these worst figures, against 0.563 LSB of DNL (ff_hot sample 16) before the quads.

| Corner | DNL (LSB) | Sample | INL (LSB) | DNL with mismatch off (LSB) |
|---|---|---|---|---|
| tt | 0.193 | 7 | 0.158 | 0.033 |
| ss_cold | 0.221 | 16 | 0.149 | 0.028 |
| ff_hot | 0.208 | 7 | 0.164 | 0.044 |
| sf_cold | 0.255 | 16 | 0.169 | 0.043 |
| fs_cold | 0.199 | 16 | 0.157 | 0.032 |

The rows without mismatch did not move. The function bench at tt gives error_lsb = 0.638 LSB and the carry bench at tt switch_error_lsb = 0.0227 LSB, the same to five digits as on the array before the quads.
