# Buffer cascode headroom at ff_hot

## Failure

At ff_hot the buffer_loop bench gave 45 dB of open-loop gain at 0.1 V out, although tt gave 73 dB.

## Cause

The first stage's output sits at AVDD minus the Vsg of the output PMOS. At 85 C on fast lvt devices and at the lowest output current (about 80 uA at 0.1 V out) that Vsg was only 0.35 V, so the output node rose to 1.59 V. The PMOS cascode above it then had 0.1 V across it against 0.16 V of saturation voltage and left saturation. The cascode gate diode also ran at about six times the mirror's current density, which wasted 0.1 V of mirror headroom at this corner.

## Fix

The output PMOS was narrowed from 32 um to 16 um, so its Vsg at low current rises and the first stage's output falls. It still keeps 0.15 V of Vsd margin at 1.1 V out, 1.62 V and sf_cold. The cascode gate diode now runs at four times the mirror's density, so the mirror keeps about 1.4 times its saturation voltage at every corner. The PMOS cascodes were widened to 160 um to lower their own saturation voltage. The gain at ff_hot and 0.1 V out rose to 65 dB. It is still below 75 dB.
