# Fault patch lost its context when EN was added

## Failure

After EN was added to the port lists, the whole sign-off ended SIGNOFF FAIL
on the faults check alone: the vs_ota_inputs_swapped patch no longer applied
("1 out of 1 hunk FAILED"), so the fault could not be planted.

## Cause

The patch swaps INP and INN in the amplifier's subcircuit header, and its
context and removed line still held the old header without EN. A port change
moves every patch that touches a header.

## Fix

The patch now carries the header with EN. Every patch under tests/faults is
tried with `patch --dry-run -p1` after a change of ports, before the sign-off
run.
