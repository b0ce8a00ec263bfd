# Ladder array supply rails

## Failure

The switches of the drawn array hung on one metal2 VREF rail, 2 µm wide and 601 µm long (37.6 Ω end to end), labelled at its left end only, and on a metal2 VSS rail tied to the VSS bus only at the two dummy columns. Legs saw 2 Ω to 36 Ω of shared VREF rail and up to 9 Ω of VSS rail, against 7.8 Ω switches and 3.9 Ω of rung compensation. With the rails as drawn added to the schematic ladder, the carry bench at tt moved from +0.023 to +0.107 LSB and the function bench's output error at the sampled codes from 0.67 to 1.41 LSB. No sign-off row saw it, because the extraction is capacitance only and the wiring table listed legs and rungs but not rails.

## Cause

The wiring table was written for the paths of the resistor array, and the switch row's supply was drawn as a bus without a budget. Capacitance-only extraction hides any resistance that no script prints.

## Fix

Each switch now has its own metal2 piece under its source stripes, joined by a via2 to via4 stack on both sides of its switch node strap to a metal5 plate: VREF over the PMOS row, VSS over and below the NMOS row. The pins sit at the plates' centres, and the shunt returns to the VSS plate through its own strap, so the VSS bus of the dummy ring carries no signal current. layout/ladder_array.tcl prints the path from each pin to every switch source and the shunt (at most 0.351 Ω against a budget of 0.5 Ω), writes no GDS when one is over, and writes the plates as resistor networks to build/layout/ladder_rails.csv. The linearity and agreement benches solve those networks with the ladder, so legs that share a plate segment share its drop. The NMOS drain straps up to the switch nodes (0.303 Ω each) joined the wiring table as series resistance of the ground switches.

With the rails in the model, the linearity bench at tt (`signoff sim signoff/dac10.toml linearity --corner tt --samples 3`) moved the 512 carry by −0.0013 LSB, the DNL by at most 0.0023 LSB and the INL by at most 0.0032 LSB against the same run without the rail networks.
