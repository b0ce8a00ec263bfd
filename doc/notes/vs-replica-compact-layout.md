# Metal2 spacing at the compact replica's finger plates

## Failure

The first draw of the compact vs_replica failed DRC with 15 KLayout m2.3ab, 26 Magic met2.3b (metal2 wider than 3 um closer than 0.28 um to other metal2) and 36 Magic met2.3a errors (metal2 attached to wide metal2 closer than 0.28 um). Once the plates were moved away from the stripe ends, 8 met2.3a errors remained at the dummy fingers.

## Cause

Each device's stripes now join a metal2 plate 4 um wide past their ends, so that the replica finger's straps stay within its budget. The plate began 0.14 um past the other net's stripe ends, which is enough for narrow metal2 only. In a dummy, both stripes are one net and were 0.22 um apart where they joined the plate, and Magic counts that gap against the wide plate.

## Fix

The plate starts 0.6 um past the other net's stripe ends, so the stretch of stripe within 0.28 um of the plate is also 0.28 um from the other net. A dummy's plate covers both of its stripes over their full length. The script adds the longer stripe ends to each finger's wiring.
