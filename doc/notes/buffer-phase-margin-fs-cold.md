# Buffer phase margin at fs_cold

## Failure

After the output PMOS was narrowed, the buffer_loop bench gave 44.8 degrees of phase margin at fs_cold and 0.1 V out, below the 45 degree limit of the specification.

## Cause

The narrower output device has less transconductance at the lowest output current, so the output pole (gm of the output PMOS over the 10 pF load) moved down toward the loop crossing. The 1.5 kOhm nulling resistor no longer placed the Miller zero in the left half plane at that current.

## Fix

The nulling resistor was raised to 5 kOhm (res_high_po, w = 1.41 um, l = 20.5 um). Its left-half-plane zero now supports the phase near the crossing at every output level. The phase margin is now 56 degrees at fs_cold and at least 58 degrees at tt, ss_cold, sf_cold and ff_hot.
