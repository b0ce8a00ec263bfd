# Buffer output pull-down at low supply

## Failure

The first VOUT pull-down, an nfet_01v8_lvt of 10 um by 0.5 um driven by ENB, held VOUT at 47 mV at ss_cold and 51 mV at fs_cold with 1 uA forced into VOUT, AVDD at 0.5 V and EN low. The power-down design needs less than 10 mV there, so that the Cc current injected once the O1 clamp conducts cannot lift VOUT.

## Cause

At AVDD = 0.5 V the gate of the pull-down sees only 0.5 V, which is below the lvt threshold at -40 C on the slow NMOS corners, so the device runs in weak inversion. Shorter devices were worse, not better: 20 um by 0.15 um gave 72 to 80 mV, because the kit's short lvt devices have the higher threshold at the cold corners. The current peaks near a length of 1 to 2 um.

## Fix

The pull-down is now 60 um by 1 um. A private deck with the buffer alone (AVDD 0.5 V, EN at 0 V, 1 uA into VOUT) gives:

| Corner | VOUT (mV) |
|---|---|
| tt | 1.7 |
| ss_cold | 5.6 |
| ff_hot | 1.0 |
| sf_cold | 1.8 |
| fs_cold | 7.1 |

With the pull-down removed, the same ramp deck (AVDD 0 to 1.62 V in 10 us, EN low, 10 pF on VOUT) showed 171 mV on VOUT at fs_cold; with the pull-down in place it shows at most 7.7 mV at any corner.
