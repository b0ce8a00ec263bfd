# Replica loop with its amplifier inputs swapped

## Failure

With the vs_ota subcircuit header listing INN before INP, the vs_loop bench at tt found its operating point with VS at 0.021 V and a low-frequency loop gain of −169 dB. It found no unity-gain crossing, so it printed no phase margin, and the phase-margin row read "not measured" instead of failing with a figure. The VS row failed with 0.021 V against its 0.75 V floor.

## Cause

With positive feedback the loop latches. VS falls until the ground-switch drivers and the replica NMOS are off, where the loop has no gain left, so Tian's method finds no crossing. The bench prints phase_margin_deg only at a crossing. A latched loop therefore shows up in the VS figure, not in the stability figure.

## Fix

The planted fault for this slip is aimed at the amplifier's own bench (vs_ota), which closes the loop through the replica at DC and runs in about a second a corner. With the fault it prints a gain of −41.9 dB at tt, so the row vs_ota_gain_all_corners fails by its figure. The vs_loop bench catches it too, by the VS row (vs_range), but its power-up transient takes about 2.3 minutes a corner. Its stability row fails as "not measured" under the same fault, which signoff counts as a failure but not as a catch.
