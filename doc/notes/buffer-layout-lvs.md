# Buffer layout against its schematic

## Failure

The first drawn buffer was clean in DRC but failed LVS in two places. The layout held no MIM capacitor at all, so CZ and the bottom plates on OUT were unmatched, and the inverted enable ENB lacked the drain of its NMOS, whose source and drain each sat on a net of their own.

## Cause

The script saves every generated device to build/layout/buffer_cells to read its geometry back. Magic later reloaded the capacitor cell from disk by name, did not find it on its search path and placed empty instances ("couldn't be read" in build/layout/buffer.log), while the transistor cells happened to be reloaded from their saved paths. The enable NMOS was 0.42 um wide, and the via1 drawn along a stripe of that width is shorter than a via, so Magic wrote no cut and the straps stayed open.

## Fix

The script deletes and re-creates its cell folder and adds it to Magic's search path before any device is generated. The enable NMOS is now 1 um wide, which leaves its leakage in power-down at a few pA. The Miller capacitor is drawn as four plates of 19.3 um by 19.3 um in parallel, since the kit's MIM generator stops at 30 um, and the schematic lists the same four plates. The feedback resistors are listed as the ladder's 5 kOhm segments of 5.73 um by 86.99 um, four to a 20 kOhm unit, as they are drawn. `signoff run signoff/buffer.toml` then ends SIGNOFF PASS with resistance and capacitance extraction.
