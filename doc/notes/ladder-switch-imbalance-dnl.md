# Ground and VREF switch imbalance in the DNL record

## Failure

The linearity bench solves each leg's NMOS and PMOS resistance in every mismatch sample. Over 20 samples, the mean Rn − Rp spans −5.0 Ω to +13.3 Ω at tt and −12.2 Ω to +14.2 Ω over the five corners, while VS ranges from 0.77 V to 1.86 V and sits above AVDD − 0.1 V, out of regulation, in 5 of the 20 samples at tt. Each ohm of imbalance moves the 512 carry by about −0.002 LSB. In sample 4 at sf_cold, the worst case of the DNL record, 9.1 Ω of imbalance takes the 512 carry from −0.852 LSB (switches balanced in the model) to −0.873 LSB, against the 0.9 LSB limit.

## Cause

The replica loop that sets VS has an input error larger than its control window. The replica netlist these figures come from runs its string at 9 µA, so each replica drop is about 0.7 mV and a fraction of a millivolt of amplifier or ratio error drives VS to a rail.

## Fix

The replica pair is to carry four times the current of a whole leg (90 µA), which widens the control window about ten times. That change is not in the netlist of these runs. The bench prints rn_minus_rp_ohm and vs_v for every sample, so you can see the balance return once the replica carries it. The DNL and INL rows hold at every corner with the imbalance included.
