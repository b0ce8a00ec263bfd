# Trim DAC and buffer leakage in power-down

## Failure

The first power-down circuits drew 0.37 uA (trim inputs low) to 0.73 uA (trim inputs high) from AVDD in the trim DAC and 51 nA in the buffer at ff_hot, EN low, against about 30 nA for the two blocks together. The figure came from a private deck with both blocks, the bias block in power-down and a 3 ms transient from the supply ramp.

## Cause

Every PMOS in the trim DAC's logic was 0.15 um long. With its gate at AVDD such a pfet_01v8 still leaks about 52 nA per um at ff_hot, and each of the eight static gates keeps one of them off across the supply. In the buffer the lvt bias sources leak about 2.5 nA each with their gates at AVDD, and the folding sinks, whose gate VBN floated at the level that this leakage set in their diode, mirrored it eight times through the clamps and the tail.

## Fix

The logic PMOS devices are now 0.35 um long, where the leakage is about 0.1 pA per um. A small NMOS now pulls VBN to VSS in power-down, so the folding sinks are off and no leakage path runs through the clamps. The inverted enable's lvt PMOS is 1 um long, since at 0.35 um it would leak 0.4 uA with EN high. The power-down current is now:

| Corner | Buffer (nA) | Trim DAC (nA) |
|---|---|---|
| tt | 0.10 | 0.33 to 0.34 |
| ff_hot | 7.7 | 0.69 to 0.71 |

The remaining buffer current at ff_hot is the leakage of the three lvt bias sources into their diodes.
