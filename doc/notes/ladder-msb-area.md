# DNL stretch row and the MSB leg area

## Failure

The stretch row for DNL (±0.5 LSB) is missed in one sample. On the extracted array, sample 16 gives +0.550 LSB at tt and +0.515 LSB at ss_cold, both at the 512 carry, and +0.483 LSB at sf_cold (`signoff sim signoff/dac10.toml linearity --corner C`, model with parameters solved from the extracted array, 20 samples). The binding row (±0.9 LSB) holds in every sample.

## Cause

The 512 carry compares the MSB leg with the whole ladder below it, so the resistor mismatch of the MSB leg and its neighbours dominates. With four-segment units its sigma is about 0.21 LSB, and the worst of 20 samples passes 0.5 LSB about half the time. The draws also move with the netlist, since every added device takes its own mismatch draw. The first replica loop's schematic gave 0.873 LSB at sf_cold (sample 4), the new replica loop's schematic 0.309 LSB, and the extracted array 0.550 LSB.

## Decision

The MSB legs keep the unit area, and the stretch row stays a printed miss. Series-parallel units would halve the sigma of the MSB and MSB-1 legs, but they take four times the resistor area in each (twelve more units, about 37 % more resistor area), and they would have to be placed in the common-centroid block at the array centre. The stretch row gates nothing, and the binding row keeps 0.35 LSB of margin in the worst sample.
