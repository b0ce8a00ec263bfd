# VS amplifier input pair headroom

The VS amplifier compares the replica mid node M with the divider tap HALF, and both sit at VREF/2 = 0.6 V. Its input pair is PMOS, so the pair's common source rests at 0.6 V plus the pair's Vsg, and the tail current source needs some 0.1 V to 0.2 V above that below AVDD.

## Failure

A pfet_01v8 pair of 1000 µm² (W = 100 µm, L = 10 µm) at 2.5 µA a side needs Vsg = 1.10 V at tt and 27 C and 1.21 V at ss and −40 C. The common source then sits at 1.81 V at ss_cold, above the 1.62 V supply, so the tail cannot conduct and the loop has no gain at any 1.62 V corner. At tt it leaves 0.1 V for the tail.

## Fix

The pair is pfet_01v8_lvt of the same size, with each device's body tied to the common source. Its Vsg at 2.5 µA is 0.55 V at tt and at most 0.80 V at sf_cold, which leaves 0.22 V for the tail at 1.62 V. The bias units are pfet_01v8 of W/L = 20 so that the tail saturates with about 0.1 V.

Note that the lvt device has a larger mismatch coefficient than pfet_01v8. You should check the amplifier's share of the loop input error (σ ≤ 0.3 mV) with a full mismatch run before the area is frozen. Eight seeds at tt gave input offsets from −0.11 mV to +0.54 mV, and no longer run has been made.
