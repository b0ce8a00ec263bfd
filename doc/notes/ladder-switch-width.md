# Ladder switch width

Every leg switch must keep Ron ≤ 2R/2500 at every corner with that corner's unit R. The PMOS gate is driven to ground and its source sits at VREF, so its overdrive is fixed at 1.2 V minus a threshold near 1 V, and the PMOS sets the switch size.

## Failure

A PMOS switch sized for 16 Ω at tt (437 µm in total) measures 29.6 Ω at sf_cold, where the unit R is 19.37 kΩ and the limit is 15.5 Ω. The pfet is slowest at sf_cold and −40 C (1293 Ω for W = 10 µm against 699 Ω at tt).

## Fix

Each PMOS switch is ten fingers of 90 µm (900 µm). Its Ron is 7.8 Ω at tt, 14.4 Ω at sf_cold, 12.2 Ω at ss_cold and 6.1 Ω at ff_hot. The NMOS switch is ten fingers of 27 µm, 0.3 of the PMOS width, which puts VS between 0.84 V and 1.23 V over the five corners. The rung metal is half the tt Ron (3.9 Ω, res_generic_m1 of 0.4 µm by 12.6 µm). The compensation error grows at sf_cold, where Ron is 1.85 times its tt value, and the switch_error row at that corner covers it.
