# Switch driver non-overlap

The driver is a break-before-make pair. GP falls only when the code is high and the NMOS request has been low for a delay, and GN rises only when GP has been sensed high for a delay. Non-overlap is taken between GN crossing 0.35 V and GP crossing VREF − 0.35 V, so that neither switch conducts noticeably inside the gap. The target is 1 ns to 5 ns at every corner.

## Failure

The first cut used one long-channel inverter (L = 1 µm) in each feedback path. At tt it gave 0.84 ns when a bit turns on and 0.77 ns when it turns off, and at ff_hot 0.69 ns and 0.51 ns.

## Fix

The delay stages were lengthened. The turn-on path has two L = 2 µm inverters, and the GP sense path has two L = 1 µm inverters followed by one L = 2 µm inverter. A single driver with its real switch load gives these gaps:

| Corner | VS (V) | Turn-on gap (ns) | Turn-off gap (ns) |
|---|---|---|---|
| tt | 1.05 | 2.25 | 2.43 |
| ff_hot | 1.23 | 1.89 | 2.01 |
| ss_cold | 0.94 | 2.95 | 3.38 |
| ss_cold | 0.75 | 3.05 | 3.81 |
| sf_cold | 0.75 | 2.78 | 3.92 |
| fs_cold | 1.04 | 2.46 | 2.70 |

A first sizing with three L = 2 µm stages in the sense path gave 4.0 ns to 6.9 ns on turn-off, over the 5 ns limit at the cold corners.
