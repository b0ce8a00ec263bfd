# Switch-driver leakage in power-down

## Failure

With every block powered down, the powerdown bench at ff_hot read
3.26 uA against the 1 uA row (`signoff sim signoff/dac10.toml powerdown
--corner ff_hot`). Splitting AVDD per block in a copy of the core put
3.24 uA in the eleven switch drivers, 22 nA in the buffer and under 2 nA in
every other block and the logic's kit buffers.

## Cause

At code 0 three PMOS devices of each driver are off with the whole supply
across them: XP_IN2 (1 um), XP_NRB (2 um) and XP_PB (4 um), all at the
minimum length of 0.15 um. A minimum-length pfet_01v8 leaks about 57 nA/um
at ff and 85 C with 1.98 V across it, a thousand times an nfet_01v8 of the
same size (47 pA/um). The plan's estimate of 0.4 to 0.5 uA for the drivers
was low by six times.

## Fix

Those three devices are pfet_01v8_hvt of the same size, which leaks about
94 pA/um there. The powerdown bench at ff_hot then read 0.028 uA. The
break-before-make gaps moved from 1.93 to 1.98 ns (on, ff_hot) and from 2.74
to 2.83 ns (on, sf_cold), and the off gaps by under 0.02 ns, inside the 1 to
5 ns rows.
