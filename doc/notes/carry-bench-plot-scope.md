# Carry bench lost its operating points

## Failure

The first carry run stopped with "RHS invalid" errors and gave no switch error.

## Cause

ngspice puts every vector made with `let` into the current plot, and each `op` opens a new plot. The tap voltage of code 86 was no longer visible once the next operating point had run.

## Fix

The tap voltages and VS are kept in control variables with `set` and read back as `$name`, which survive across plots. The offset bench keeps its search state the same way.
