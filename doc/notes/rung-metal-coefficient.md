# Rung metal temperature coefficient

## Failure

The kit's res_generic_m1 model card gives tc1 = 3.179e-3/K and tc2 = 3.094e-7/K about a reference of 30 C, but ngspice warns "unrecognized parameter (tref) - ignored" when it reads the card. A coefficient typed in from the card would not describe the metal that the transistor benches simulate.

## Cause

ngspice's resistor model has no tref parameter and takes the coefficients about the nominal temperature of 27 C instead.

## Fix

The linearity bench simulates one rung metal resistor (w = 0.4 um, l = 12.6 um) at -40 C and at 85 C in its block deck and takes tc1 from those two points, referred to 27 C. At tt this gives 3.1724e-3/K (model, from `signoff sim signoff/dac10.toml linearity --corner tt`). The solved rung metal already carries the corner's temperature, so the model applies tc1 to the layout's wiring, which is drawn from room-temperature sheet resistances, and prints the major-carry shift that the metal's coefficient causes against 27 C (carry_512_metal_tc_lsb, -0.0163 LSB at sf_cold).
