# Buffer gain with a standard-Vt output device

## Failure

After two sizing attempts the buffer_loop bench still gave 65.2 dB of open-loop gain at ff_hot and 0.1 V out, and 73.0 to 73.6 dB at 0.1 V out at the other corners, against the 75 dB of the buffer budget.

## Cause

The output PMOS was a narrow pfet_01v8_lvt (16 um by 0.5 um). At 85 C on fast devices and 81 uA its Vsg was about 0.35 V, which left too little room between O1 and AVDD for the PMOS cascode mirror of the folded stage. Narrowing it further would have starved the high end, where it must source 280 uA at 1.1 V out and 1.62 V with O1 still above the NMOS cascodes.

## Fix

The output device is now a standard-Vt pfet_01v8 of 120 um by 0.35 um. Its threshold, about 0.2 V above the lvt device's, lowers O1 at the hot corner, and its width keeps the Vsg it needs at the cold, slow end small enough for the NMOS cascodes. The third attempt was a sweep on the buffer_loop bench at the five corners (schematic, `signoff sim signoff/dac10.toml buffer_loop --corner C`):

| Output device | Worst gain (dB) | Where |
|---|---|---|
| pfet_01v8_lvt 16/0.5 (before) | 65.2 | ff_hot, 0.1 V out |
| pfet_01v8_lvt 16/1 | 33.2 | sf_cold, 1.1 V out |
| pfet_01v8 24/0.5 | 18.9 | sf_cold, 1.1 V out |
| pfet_01v8 48/0.5 | 41.6 | sf_cold, 1.1 V out |
| pfet_01v8 96/0.5 | 61.1 | sf_cold, 1.1 V out |
| pfet_01v8 144/0.5 | 73.0 | sf_cold, 1.1 V out |
| pfet_01v8 200/0.5 | 78.6 | sf_cold, 0.1 V out |
| pfet_01v8 120/0.35 (chosen) | 78.2 | sf_cold, 0.1 V out |

With the chosen device the phase margin is at least 61 degrees and the unity-gain frequency at least 3.07 MHz at every corner. The settling bench at tt gives 0.32 us rising and 0.39 us falling.
