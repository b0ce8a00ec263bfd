# Ladder array script exit status

## Failure

A layout script that stopped on a Tcl error still left Magic with exit status 0, so a broken layout could pass for a built one. The first GDS that the script wrote also had its top cell named `build/layout/ladder_array`, and the sign-off found no cell `ladder_array` in it.

## Cause

Magic in batch mode reports a Tcl error in the script it sources and then quits normally. The script's `exit 1` after a failed wiring check does give a non-zero status, but an error anywhere else does not. The cell name came from `save build/layout/ladder_array.mag`, which renames the edit cell after the file it writes.

## Fix

The script writes the GDS as its last step, after the wiring check, and saves no `.mag`. `make layout` deletes the old GDS and wiring table first and fails unless the new GDS is there. The layout tests check both cases, a failed wiring check and a Tcl error.
