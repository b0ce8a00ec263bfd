# Switch nonlinearity in the Kirchhoff solve

## Failure

The first linearity solve fitted all 51 resistances of the ladder, switches included, in one least-squares set of KCL equations. On the schematic at tt it left a residual of 35 ppm of a leg current, and the rebuilt model missed TAP by 0.005 LSB of the tap at the simulated codes. Adding an unknown leakage current for every off switch did not help, and the fitted leakages came out negative and in proportion to the leg currents.

## Cause

A switch's chord resistance changes with its current. A ten-finger NMOS at VS = 0.85 V reads 15.57 Ω at 1 µA a finger and 15.61 Ω at 5 µA, and the PMOS moves about a sixth as much. One constant resistance per switch cannot meet KCL at every code, and least squares spreads that miss over the resistor ratios.

## Fix

The solve runs in two stages. KCL at the ladder nodes, rung middles and TAP holds resistors only, which are linear, so it fixes the ratios of the legs, rungs, metal and shunt exactly. The current into the VREF pin fixes their scale. Each switch's resistance is then the least-squares ratio of its drop to its leg's current over the codes where it is on. The network residual falls to about 3e-6 ppm, the model meets TAP within 1e-5 LSB, and the spread of each switch's chord resistance over the codes is printed (at most 0.03 Ω at tt).
