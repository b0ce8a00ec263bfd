# Replica finger end stripes in resistance extraction

## Failure

With the compact replica extracted with resistance (parasitics = "rc") and the loop closed by the amplifier and bias schematics, VS at tt came to 0.923 V to 0.940 V in three mismatch samples. The drop from VREF to A was 11.1 mV and from B to VSS 9.6 mV to 10.4 mV, where the schematic drops about 7 mV in each finger. The layout script puts each finger's wiring at 3.85 ohm (PMOS) and 2.92 ohm (NMOS), which adds well under 0.5 mV at 90 uA.

## Cause

Magic extracts each gate finger of the replica device as a transistor of its own. In the PMOS finger (three gate fingers of 30 um), the two outer stripes get their terminal nodes on the diffusion, joined to the metal through a chain of 108 ohm and 216 ohm diffusion pieces and 585 ohm contact pieces. The effective resistance from the VREF port to the source terminal of the outer gate finger is 191 ohm, against 11.2 ohm for the inner ones, and from the outer drain terminal to the rest of A it is 203 ohm. The inner stripes reach their metal straps through about 1 ohm. One third of the finger's current flows through each outer stripe, so the extracted finger is tens of ohms higher than the drawn one. A ladder switch has thirty gate fingers, so there only 1/30 of the current sees an outer stripe.

## Fix

The layout script budgets the drawn wiring from the stripes, plates, vias, tracks and the string units' stubs, and checks each finger within 1 ohm of a ladder finger. The replica configuration keeps resistance extraction, and its row on VS under mismatch (at least 0.75 V at tt, ss_cold and ff_hot) is met with the extraction as it stands. The macro simulates the replica with capacitance only, as it does the ladder array. A finger drawn inside a wider device, with dummy gate fingers at both ends, would put all of its stripes inside as in the ladder's switch, and is the way to remove the difference if it matters.
