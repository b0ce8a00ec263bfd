# Capacitor plates shorted in the drawn amplifier

## Failure

The first draw of vs_ota failed LVS with "the ports OUT and VSS are shorted (that net is the substrate's)". The extracted netlist showed every cap_mim_m3_1 with both plates on one net.

## Cause

The kit's capacitor generator brings the bottom plate up to metal4 in a strip along the cell's right edge. The top-plate straps were drawn in metal4 from the cell's centre to a riser on the right, across that strip, which shorted the top plates of the decoupling capacitors (OUT) to their bottom plates (VSS), and the Miller capacitors' XC to OUT.

## Fix

Each top plate now leaves to the left in metal4 and each bottom plate to the right from the generator's strip. The Miller column is placed first, so its bottom-plate riser and the decoupling column's top-plate riser are the same OUT riser, widened into a plate between the columns to clear Magic's met4.5a notch rule. The capacitor columns also sit above the routing channels, so that no metal3 track runs under a bottom plate. signoff run signoff/vs_ota.toml then ended SIGNOFF PASS.
