# Switch driver layout against its schematic

## Failure

The first drawn switch driver failed LVS with one nfet_01v8 and one
pfet_01v8 too many and two extra nets, GP's driver showing an extra device
on GP, AVDD and VSS. After that was fixed, DRC failed with 32 KLayout errors
of m2.5 (metal2 enclosure of via1) and 128 Magic errors of met2.5.

## Cause

The output stage was drawn as two fingers of 8 um and 4 um at L = 0.15 um.
At that length the kit's generator places the poly contact of one finger at
the top and the other at the bottom, and the script's gate bar reaches only
the top one, so the second finger's gate floated. The DRC errors came from
the narrow devices (0.42 um and 0.5 um): their contact stripes are shorter
than a via1, so the via is centred at its least size, and the metal2 strap
started flush with it.

## Fix

The output stage devices are drawn as single fingers of 16 um and 8 um; only
XP_GN, at L = 0.35 um, keeps four fingers, whose contacts are all at the top.
The metal2 strap now runs 0.06 um past the via on both ends. `signoff run
signoff/switch_driver.toml` then ends SIGNOFF PASS with resistance and
capacitance extraction.
