# Buffer noise band

## Failure

The first noise estimate of the linearity bench integrated the buffer's output noise from 1 Hz to 10 MHz and gave 211.5 uV rms at tt (mismatch off, schematic buffer behind the solved tap resistance of the extracted array, 10 pF and 5 kOhm load). The spectrum was still 48 nV/rtHz at 10 MHz, so the band cut off noise that the load sees. Swept on to 1 GHz, the same run gave 267.3 uV rms.

## Cause

The output noise density stays near 72 nV/rtHz from 300 kHz to 3 MHz and falls off only above about 10 MHz. A 10 MHz band therefore leaves out about 37 % of the noise power.

## Fix

The estimate now integrates from 1 Hz to 100 MHz (264.7 uV rms, 0.226 LSB rms at tt). Above 100 MHz the density is below 6 nV/rtHz and about 2 % of the noise power is left out. The band is printed with the figure and written to model_parameters.json.
