# Logic testbench hung with TCLK stopped

## Failure

The first version of the stopped-clock case in the sequencer testbench waited for an edge of TCLK after it had stopped the clock. No edge came, the free-running clock generator kept simulated time moving, and Icarus ran on without end until the process was killed.

## Cause

A wait on an edge of a stopped clock never returns, and nothing in the testbench bounded its length.

## Fix

The case now stops the clock half a period after its last sample, while TCLK is low, so that the first toggle after the restart is a rising edge, and it waits by time alone while the clock is stopped. A watchdog ends the testbench after 1000 TCLK periods, about five times its own length, counts a failure and prints the figure, so a hung case fails in seconds.
