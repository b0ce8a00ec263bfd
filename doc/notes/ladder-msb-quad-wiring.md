# Ladder array wiring with the MSB quads

## Failure

The first layout with legs 9 and 8 and rung 9 built of quads failed its own wiring check. Leg 9 came to 4.313 Ω against 3.15 Ω to 3.39 Ω for the other legs, so the legs spread over 1.166 Ω against a limit of 1 Ω, and `make layout` wrote no GDS. Rung 4 also moved from 0.51 Ω to 0.83 Ω above half its leg.

## Cause

The quads widen the common-centroid block from 4 to 20 units. The join buses of legs 9 and 8, still 4 µm of metal5, now cross 24 and 16 columns, which added about 1.1 Ω to leg 9 and 0.7 Ω to leg 8. The N4 bus crosses the whole block from rung 4 to leg 4 and counts in rung 4, and at 16 µm it grew by the same length.

## Fix

The J9 bus is 12 µm wide, the J8 bus 8 µm and the N4 bus 32 µm, at the cost of two more tracks in the channel. `make layout` then passed the check with the legs spread over 0.38 Ω and every rung between 0.17 Ω below and 0.50 Ω above half its leg (rung 4 at +0.42 Ω). With a 24 µm N4 bus the check passed too, but leg 4 came to only 1.50 times rung 4, the lower bound of the wiring test in `tests/test_ladder_wiring.py`.
