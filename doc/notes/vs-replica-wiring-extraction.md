# Replica finger wiring in resistance extraction

## Failure

With the drawn replica extracted with resistance (parasitics = "rc") and simulated in the macro's vs_mismatch bench at tt, VS fell from 0.976 V to 1.001 V (schematic, three samples) to 0.899 V to 0.922 V, the loop gain rose from 54 dB to 61 dB to 63 dB and the crossover from 8 kHz to 20 kHz. With VS held at 1.0 V on the replica alone, the drop from VREF to A was 12.4 mV against 7.1 mV in the schematic, and from B to VSS 9.4 mV against 6.8 mV.

## Cause

Magic's resistance extraction placed up to 240 ohm between the VREF rail and one interior source stripe of the PMOS finger, and about 30 ohm on the NMOS side. The first draw also had single-cut vias and 1 um tracks on the replica current's path. Widening A, B, VREF and VSS to 3 um tracks with multi-cut via stacks left the drops at 11.3 mV and 8.2 mV, so most of the added resistance sits in the extracted device terminals.

## Fix

The macro simulates the replica with capacitance only, as it does the ladder array, so that the replica fingers and the ladder's switch fingers are simulated alike. The replica's own configuration keeps resistance extraction, where the HALF row holds within 0.005 mV. The strap resistance of a ladder switch finger is estimated at 3.2 ohm (PMOS) and 2.2 ohm (NMOS) by the ladder's layout script, against tens of ohms here, so the extracted figures should be checked against a hand calculation before they are trusted in either block.
