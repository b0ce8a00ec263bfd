# Wake-up set by the trim DAC's mirror

## Failure

With the trim code at 0 or 127, VOUT takes 4.5 us at tt and 5.0 us at ss_cold after EN rises to come within 0.5 LSB of its settled value, against an aim of 3 to 5 us. At the trim code 64 it takes 0.9 us at tt and 4.0 us at ss_cold. On the extracted buffer and trim DAC (resistance and capacitance) the tt figure at code 0 is 6.4 us. All figures come from a private deck with the buffer, the trim DAC, the strap and the bias block, code 512 at the input through 10 kOhm, 10 pF and 5 kOhm on VOUT, EN rising after a power-down operating point.

## Cause

In power-down the trim DAC's mirror gate IB is held at AVDD. After EN rises, the 1.25 uA from the bias block must pull that node about 1.1 V down through the gates of 230 units of 1 um by 8 um, which takes 3 to 4 us. The buffer itself is settled after about 1 us. At code 64 the TAP and FB currents cancel, so only a short step of about 1.2 mV at ss_cold remains when the units turn on, and at the trim ends the whole trim shift follows the slow node.

## Fix

None yet. The wake-up row allows 10 us, so the design stands; a faster start would need a larger reference current during wake-up or a gate held nearer its operating level in power-down, which the power-down leakage budget does not favour.
