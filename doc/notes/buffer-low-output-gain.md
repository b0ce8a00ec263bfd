# Buffer gain at 0.1 V out

## Failure

The first buffer schematic gave 57 dB of open-loop gain at 0.1 V out at tt (79 dB at 1.1 V out), against the 75 dB of the architecture's buffer budget. The buffer_loop bench showed it.

## Cause

Two devices set the gain at the low end of the output range. The PMOS cascodes of the mirror load were 0.5 um long and reached a gm/gds of only 14, so the first stage had about 2 MOhm of output resistance. The 60 uA output sink shared the folding sinks' gate bias (0.2 V of saturation voltage) and sat in triode at 0.1 V out, where its 325 uS of output conductance loaded the second stage more than the 5 kOhm load.

## Fix

The PMOS cascodes are now 2 um long, the NMOS cascodes 1 um, and the input pair 1.5 um. The output sink has its own gate bias from a denser diode, so that it stays near saturation at 0.1 V out. The gain at 0.1 V out rose to 73 dB at tt. The remaining shortfall is listed with the corner results.
