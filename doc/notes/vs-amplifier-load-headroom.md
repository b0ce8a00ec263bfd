# VS amplifier load and headroom

The loop amplifier is a two-stage Miller OTA with a pfet_01v8_lvt input pair at 2.5 µA a side, an NMOS mirror load, and an NMOS common-source second stage at 10 µA. Both inputs sit at VREF/2 = 0.6 V. The pair's common source P rests at 0.6 V plus the pair's Vsg, and its drains at the load's Vgs, so the pair's Vsd is the difference of two thresholds of opposite type. It is least where the pfet is fast and the nfet slow.

## Failure

Three sizings for the 90 µA replica missed before the present one. All figures are from the schematic with the vs_ota bench (`signoff sim signoff/dac10.toml vs_ota --corner CORNER -j 2`) or a plain operating point of the same circuit.

| Sizing | Result |
|---|---|
| Pair 2 × (100/20) a side with bodies at P, load of 4 × 4 nfet_01v8 units (8/20), second stage one nfet_01v8 | 86.0 dB at ff_hot, pair Vsd 0.26 V, systematic offset 0.24 mV |
| Same pair, load of nfet_01v8 units in weak inversion (W/L = 4), second stage built from the load's unit | 90.9 dB or more and under 12 µV of systematic offset, but the load's offset counts 1.4 times at the input |
| Pair 4 × (120/12.5) a side with bodies at P, load of 4 × 4 nfet_01v8_lvt units (8/20) | 88.8 dB at ff_hot, and 75.4 dB at fs, 1.62 V and 85 C |

## Cause

In the kit's models a pfet_01v8_lvt of L = 20 µm has the output conductance of one of L = 8 µm at the same W/L, so a longer pair adds matching area but no gain. At 0.26 V of Vsd the pair's output conductance is five times what it is at 0.5 V, and the first stage's gain falls to about 40 dB. A load with low Vgs has to sit in weak inversion, where its gm exceeds the pair's and its offset dominates. A stacked nfet_01v8 load at W/L = 0.4 also sets the drains near 0.75 V. At fs, 1.62 V and 85 C the lvt pair's Vsg falls to about 0.22 V, so the pair had only 0.16 V of Vsd.

## Fix

The load is 4 × 4 stacked nfet_01v8_lvt units of 8/20 (W/L = 0.4, 2560 µm² a side). Its Vgs is 0.1 V below an nfet_01v8's, and its offset counts about half at the input. The second stage is two nfet_01v8_lvt of 16/20, four times the load's W/L, which holds the systematic offset under 0.07 mV at every corner. The pair is 4 × (120/12.5) a side, 6000 µm² at W/L = 38. Its bodies go to AVDD, because the body effect then raises Vsg most where the tail has room to spare. The pair keeps at least 0.31 V of Vsd at every corner and at fs, 1.62 V and 85 C, and the tail keeps 0.23 V at sf_cold.

| Corner | Gain (dB) |
|---|---|
| tt | 93.3 |
| ss_cold | 93.3 |
| ff_hot | 93.2 |
| sf_cold | 93.4 |
| fs_cold | 93.2 |
| fs, 1.62 V, 85 C (crossing) | 89.1 |
| ff, 1.62 V, 85 C (crossing) | 91.4 |

The crossings were run with `--at temp=85` on fs_cold and `--at vdd=1.62` on ff_hot. The mismatch bench holds every row at both crossings over 20 samples (least loop gain 38.5 dB, least AVDD − VS 0.39 V, least phase margin 86.6°).
