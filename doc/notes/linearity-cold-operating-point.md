# Linearity bench lost its operating points at -40 C

## Failure

With reltol = 1e-7, vntol = 1e-10 and abstol = 1e-15, every ss_cold sample of the linearity bench needed ngspice's transient fallback for at least two of its six operating points, and each sample took about 37 s. The fallback's node voltages missed KCL on the ladder's resistors by 0.17 ppm of a leg current, and the model rebuilt from them missed the simulated TAP by 0.023 LSB of the tap. A converged operating point misses both by less than 1e-5 of that.

## Cause

At -40 C neither gmin stepping nor source stepping reaches a tolerance of 1e-7 on the replica loop and the switch drivers, so ngspice falls back to a transient run and reports its end point as the operating point.

## Fix

The bench runs with reltol = 1e-6, vntol = 1e-9 and abstol = 1e-14. Every corner then converges by gmin stepping in 2 s to 9 s a sample, and the figures of a tt sample agree with the tighter run to 1e-5 LSB. The bench fails when ngspice reports a transient operating point, and when the resistor network's KCL residual exceeds 0.01 ppm or the model misses TAP at a simulated code by more than 0.005 LSB of the tap.
