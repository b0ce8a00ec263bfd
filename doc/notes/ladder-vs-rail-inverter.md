# VS-rail gate inverter

Each switch driver lifts its NMOS switch gate GN to VS through a PMOS whose source sits on the VS rail. The rail rests between 0.84 V (sf_cold) and 1.23 V (ff_hot), and the driver must still switch the gate in 10 ns at VS = 0.75 V and −40 C.

## Failure

With a pfet_01v8 of W = 16 µm in that position, GN never rose at ss_cold. The pfet_01v8 threshold is close to 1 V at −40 C, so at Vsg = 0.75 V a W = 10 µm device passes 0.2 µA at ss_cold (14 µA even at 0.94 V), far too little for the 0.5 pF of ten 27 µm gates.

## Fix

The rail PMOS is pfet_01v8_lvt, W = 40 µm, L = 0.35 µm. The lvt device passes 51 µA per 10 µm at Vsg = 0.75 V at ss_cold and 34 µA at sf_cold. With VS forced to 0.75 V, GN rises from 10 % to 90 % in 1.3 ns at ss_cold and 3.5 ns at sf_cold, and reaches 90 % 8.2 ns after the code edge at sf_cold.

The input of this inverter swings to AVDD, which is above VS, so the lvt PMOS is still fully off when GN is low.
