# Noise plot names in the block deck

## Failure

The first block run of the linearity bench stopped with "no such plot named noise1", and no noise spectrum was written.

## Cause

ngspice numbers a new plot after the plots already made in the run, not after the plots of its own type. After five operating points the noise analysis made noise5 (the spectrum) and noise6 (the integrated noise), so a fixed plot name depends on how many analyses ran before it.

## Fix

The deck selects the spectrum with `setplot previous` right after each `noise` command, since the integrated-noise plot is the current one at that point. The bench fails on any "Error" line in the ngspice log, so a wrong plot cannot pass as an empty or stale spectrum.
