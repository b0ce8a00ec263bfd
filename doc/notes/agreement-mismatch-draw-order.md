# Model agreement lost to the mismatch draw order

## Failure

The first agreement bench instantiated dac_core as written and compared its VOUT with the model solved from the linearity bench's ladder run of the same corner and seed. In tt sample 1 the endpoint-fit INL of the two sides differed by 0.170 LSB at code 511, against the 0.2 LSB limit, and the worst INL fell at code 767 on the transistors and at code 255 on the model. The ladder tap of the core missed the model by 0.174 LSB as well, so the buffer was not the cause.

## Cause

ngspice draws each device's mismatch in netlist order. The linearity deck places the bias block, the replica, the OTA and the eleven drivers ahead of the ladder, while dac_core places the drivers, then the ladder, then the replica and the OTA. With the same seed the two ladders therefore carry different draws, and the comparison measured two different mismatch samples. With the same netlist order in both runs, tt sample 1 agreed within 0.0056 LSB, and with mismatch switched off the two sides agreed within 0.0065 LSB.

## Fix

The bench writes a copy of dac_core into its run folder with the instances in the order of the ladder deck it has just run, followed by the blocks the ladder run lacks (buffer, trim DAC, test multiplexer), and prints that order. The wiring of the core is untouched. It fails when the ladder run holds a block the core does not. At tt the two samples then differed by 0.0056 LSB and 0.0099 LSB, and the TAP of the core met the model within 0.0034 LSB.

If both decks are ever made to follow the order of dac_core, the copy becomes the same as the original.
