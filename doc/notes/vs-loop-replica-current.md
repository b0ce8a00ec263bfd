# VS replica current

The replica loop sets VS so that a ground switch finger has the on-resistance of a VREF switch finger. One PMOS finger (w = 90, l = 0.15, n-well at VREF) and one NMOS finger (w = 27, l = 0.15, gate on VS) carry the same current through a string of two equal halves, and the loop amplifier holds the string's mid node M at HALF, the tap of a VREF/2 divider. M equals VREF/2 exactly when the two finger drops are equal.

## Failure

The first replica ran 9 µA through the pair, so each finger dropped about 0.7 mV. With mismatch and signoff's fixed seeds, VS sat at AVDD in 10 of 20 carry-bench samples at tt, fell to 0.757 V in one sf_cold sample, and the vs_loop bench lost its unity-gain crossing in 10 of 36 samples.

## Cause

Moving VS over its whole range moved M − VREF/2 by only −0.2 mV to +0.3 mV at tt, while the loop's input error was about 0.57 mV σ (lvt pair 0.44 mV, mirror load 0.33 mV at the input, string and divider ratios 0.14 mV). The drop is four times the leg current times the leg's switch resistance whatever the finger count, and the switch resistance is held by the switch-error row, so neither device area nor a weaker switch closes a factor of ten.

## Fix

The pair now carries four times the current of one whole leg at its largest, 3·VREF/(8R) = 22.5 µA, so 90 µA. Each finger drops about 7 mV at tt and 14 mV at sf_cold. The string halves are 6.6 kΩ, each five stages of five parallel res_high_po units (w = 5.73, l = 114.87, 16,500 µm² a half). The divider halves are 120 kΩ, six 20 kΩ segments each (12,100 µm² a half), at 5 µA. The divider was lengthened from 80 kΩ halves because more area lowers its ratio error and its current falls by 2.5 µA. With the kit's body mismatch of 0.0206/√(W·L) the ratio terms, each times 0.3 V, are about 0.07 mV (string) and 0.08 mV (divider).

The loop amplifier was resized for the smaller error (see the note on the amplifier's load and headroom). Its offset is about 0.20 mV σ and the loop's whole input error about 0.25 mV σ at every corner. These are derived from the mismatch bench's printed residual and replica current, as half the difference of the two finger drops, over its 20 samples.

The mismatch bench `benches/vs_mismatch.sp` holds the loop in every sample. The table gives the range over 20 samples of `signoff sim signoff/dac10.toml vs_mismatch --corner CORNER -j 2` on the schematic.

| Corner | VS (V) | Least AVDD − VS (V) | Least loop gain (dB) | Crossover (kHz) | Least phase margin (deg) | Input error σ (mV) |
|---|---|---|---|---|---|---|
| tt | 0.951 to 1.022 | 0.778 | 53.2 | 6.8 to 12.2 | 84.3 | 0.25 |
| ss_cold | 0.909 to 0.936 | 0.684 | 63.0 | 21 to 31 | 77.4 | 0.25 |
| ff_hot | 1.023 to 1.156 | 0.824 | 46.6 | 3.4 to 7.1 | 86.5 | 0.25 |
| sf_cold | 0.825 to 0.840 | 0.780 | 68.9 | 45 to 58 | 68.2 | 0.25 |
| fs_cold | 0.968 to 1.015 | 0.605 | 57.0 | 12 to 21 | 81.7 | 0.25 |

The residual Rn − Rp of one leg, read from the replica fingers, spans −0.94 Ω to +1.31 Ω over all corners and samples. It includes the replica fingers' own mismatch, which the ladder's legs do not share.

The replica adds about 78 µA to the supply. `signoff sim signoff/dac10.toml supply --corner tt` gives 277.5 µA at code 512 on the schematic, against 350 µA.
