# VS step when the amplifier powers down

## Failure

The first power-down cut of vs_ota clamped the first-stage output X to VSS with the Miller capacitor still across X and VS. In a private transient of the replica loop with the eleven switch drivers and the ladder at code 512 (EN low for 100 us, the bias sink following EN), VS stepped down by 227 mV at tt as EN fell, and overshot to 1.24 V as EN rose again.

## Cause

X sits near 0.64 V in regulation. Clamping it to VSS couples that swing through the 10 pF Miller capacitor into the roughly 20 pF on VS. On wake-up X has to recharge the gate of the second-stage NMOS (about 5 pF) from the tail current, while the second-stage PMOS already sources its 10 uA into VS.

## Fix

An NMOS switch (XN_CC, gate EN) now sits in series with the Miller capacitor and opens before the clamp closes, so the capacitor keeps X's run level while X is clamped. The step at power-down fell to 13 mV to 20 mV across the five corners. The switch adds about 400 ohm to the zero's resistor, far above the loop's crossover, and the normal-mode rows did not move (vs_ota 93.333 dB against 93.334 dB, vs_loop phase margin 85.91 deg against 85.84 deg at tt).

VS still moves during the first 20 us after EN rises (0.58 V to 1.20 V at ff_hot), because the charge on the Miller capacitor restores X before the bias node IB has come down from AVDD, so the second-stage NMOS sinks before its PMOS sources. Releasing the clamp and closing the Miller switch only once the output mirror conducts would remove this.
