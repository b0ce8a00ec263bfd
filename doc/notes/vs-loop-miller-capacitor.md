# VS loop Miller capacitor

The replica's feedback from VS to M grew by 20 dB to 30 dB with the 90 µA replica, so the loop's crossover rose toward the amplifier's second pole. The feedback is largest at sf_cold, where VS is lowest and the NMOS finger's resistance changes fastest with its gate voltage.

## Failure

With a 2 pF Miller capacitor, the mismatch bench (`signoff sim signoff/dac10.toml vs_mismatch --corner ss_cold -j 2`, schematic) gave a crossover of 67 kHz to 102 kHz and a phase margin of 36.2° to 52.4° at ss_cold, 16 of 20 samples under 45°.

## Cause

The amplifier's unity-gain frequency is gm1/Cc, and the loop crossover is that times the replica's feedback. The feedback is about −38 dB at tt and −23 dB at sf_cold (the vs_loop loop gain less the vs_ota gain). The second pole, set by the second stage's gm against the VS decoupling and the second stage's gate capacitance, sits near 100 kHz, so a 2 pF capacitor put the crossover on top of it.

## Fix

The Miller capacitor is 10 pF of cap_mim_m3_1 (70.7 µm square). A 6 pF capacitor left 55° at sf_cold. With 10 pF the crossover stays below 60 kHz at every corner, and the least phase margin over 20 samples is 68.2° at sf_cold. The VS decoupling stays at 14.4 pF. Three samples at sf_cold with the decoupling at 10.8 pF and at 19.8 pF gave 64.8° and 62.6° at the least, so the margin holds over the 10 pF to 20 pF range.

Power-up is faster than with the first replica, because the loop's feedback is larger. The vs_loop bench (`signoff sim signoff/dac10.toml vs_loop --corner CORNER -j 2`, schematic) gives these times for VS to stay within 10 mV of its operating point after the supplies ramp from zero.

| Corner | Settling of VS after power-up (µs) | Phase margin (deg) |
|---|---|---|
| tt | 49.4 | 85.8 |
| ss_cold | 19.6 | 79.4 |
| ff_hot | 96.3 | 87.7 |
| sf_cold | 16.7 | 70.4 |
| fs_cold | 24.2 | 83.7 |
