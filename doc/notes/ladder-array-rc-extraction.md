# Ladder array wiring in the transistor benches

## Failure

The drawn array's wiring (about 3.2 ohm in each leg and 1.6 to 2.1 ohm in each rung) does not reach the carry bench. With `parasitics = "rc"` on the ladder_array cell, `signoff sim signoff/dac10.toml carry --corner tt` gave no value, because the resistance extraction stopped with Magic exiting -11 ("Cell flat boundary was redefined").

## Cause

The sign-off extracts the array with capacitance only, and its resistance extraction does not complete on this cell. A capacitance-only netlist joins each net into one node, so every wire of a leg or rung has zero resistance in the transistor benches.

## Fix

None in the transistor benches yet, and the item stands in `signoff/pending` as a tool fault. The layout script prints every path's wiring and fails the build when a rung is more than 1 ohm from half its leg. The linearity bench takes that table (`--wiring build/layout/ladder_wiring.csv`), adds it to the legs and rungs it solves from the extracted array, and prints the shift it makes in the 512 carry. At tt that shift is +0.0046 LSB with the MSB quads (`signoff sim signoff/dac10.toml linearity --corner tt --samples 20`, extracted array, model, mismatch off), small against the ±0.2 LSB of switch_error. It was +0.0011 LSB before the quads, whose longer join and node buses leave rung 9 0.28 Ω and rung 8 0.50 Ω above half their legs.
