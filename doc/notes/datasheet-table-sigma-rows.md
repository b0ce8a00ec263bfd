# Datasheet table stopped on a sigma row

## Failure

The table generator refused the buffer_offset values file with "cannot read" on its only line.

## Cause

For a row with a statistic, a sign-off run writes the statistic itself, one figure for each corner, with a place such as "tt, sigma of 30 samples". The generator expected one figure a sample and a place of the form "tt sample 3".

## Fix

The generator now reads the statistic and its sample count from the place, takes such a figure as it stands, and still computes the statistic when it is given one figure a sample. Both forms have a test.
