# dac10 datasheet

dac10 is a 10-bit voltage-output DAC hard macro for SKY130 microcontrollers. An
R-2R ladder of res_high_po resistors switches each of its ten legs between VREF
and ground, a shunt resistor halves the ladder's output, and a two-stage Miller
buffer with a gain of 2 drives VOUT from 0.1 V to 1.1 V into 10 pF in parallel
with 5 kOhm. The ladder is never trimmed. Its linearity rests on split switch
drive, in which the ground switch of every leg takes its gate drive from a
separate rail VS. A replica loop sets VS so that the ground switch and the VREF
switch of a leg have the same on-resistance. A 7-bit word trims the buffer's offset, and
a test mode steps the ladder through its ten carries and brings the ladder tap
to a pin, so that a production tester can measure every carry on every die.

## Block diagram

```
                 +-----------+  code_sel[9:0]  +-----------------+      +--------------+   TAP   +-----------+
 CODE[9:0] ----->|           |---------------->| switch drivers  |----->| R-2R ladder  |---+---->| buffer x2 |----> VOUT
 TEST_EN ------->| dac_logic |                 | x11, P on AVDD, |      | res_high_po  |   |     +-----------+
 TCLK ---------->|           |---+             | N on VS         |      | shunt R      |   |           ^
                 +-----------+   | mux_en      +-----------------+      +--------------+   |           |
                                 |                   ^ VS                      ^ VREF      |     +-----------+
                                 |             +------------------+            |           |     | trim DAC  |<---- TRIM[6:0]
                                 |             | replica pair and |<-----------+           |     +-----------+
                                 |             | OTA, VS decoupled|                        |
                                 |             | by cap_mim_m3_1  |                        |
                                 |             +------------------+                        |
                                 |                                    +----------+         |
                                 +----------------------------------->| test mux |<--------+
                                                                      +----------+----> TEST_OUT
 IBIAS ----> bias mirror ----> buffer, VS OTA, trim DAC
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| CODE[9:0] | in | AVDD CMOS | Output code, VOUT = VREF x code / 1024 |
| TRIM[6:0] | in | AVDD CMOS | Offset trim, offset binary, code 64 is zero |
| TEST_EN | in | AVDD CMOS | High starts the carry sequence, connects the ladder tap to TEST_OUT and turns the trim currents off. Low resets the sequencer at once |
| TCLK | in | AVDD CMOS | 250 kHz tester clock, used only in test mode |
| EN | in | AVDD CMOS | High runs the macro. Low powers it down whatever TEST_EN does, so a reset value of 0 keeps the macro off |
| IBIAS | in | 5 uA into the pin | Bias current, drawn from AVDD, constant over temperature |
| VREF | in | 1.2 V | Reference from a low-impedance source |
| AVDD | supply | 1.62 V to 1.98 V | The only supply, also for the logic |
| AVSS | supply | 0 V | Ground |
| VOUT | out | 0.1 V to 1.1 V | Buffered output |
| TEST_OUT | out | 0.05 V to 0.55 V | Ladder tap in test mode, open otherwise |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| AVDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| VREF | | 1.2 | | V |
| VREF source resistance | | | 2 | Ohm |
| IBIAS | | 5 | | uA |
| VOUT load resistance, to AVSS | 5 | | | kOhm |
| VOUT load capacitance | | | 10 | pF |
| TEST_OUT load resistance in test mode | 10 | | | MOhm |
| TEST_OUT load capacitance in test mode | | | 20 | pF |
| TCLK frequency | | 250 | | kHz |

The macro is verified at the five corners below. The kit's sf parameters give
a fast nfet and a slow pfet, and fs the reverse.

| Corner | Process | AVDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.62 V | -40 C | high |
| ff_hot | ff | 1.98 V | 85 C | low |
| sf_cold | sf | 1.62 V | -40 C | typical |
| fs_cold | fs | 1.62 V | -40 C | typical |

## Modes

EN and TEST_EN select one of three modes. EN takes priority, so a
microcontroller whose reset value is 0 keeps the macro off until its software
sets EN.

| Mode | EN | TEST_EN | VOUT | TEST_OUT | Current from AVDD and VREF |
|---|---|---|---|---|---|
| Normal | high | low | VREF x CODE / 1024 | open | <!-- value supply_current typ -->277.5 uA<!-- end value --> at code 512, tt |
| Test | high | high | follows the carry sequence | ladder tap | about the same as normal |
| Power-down | low | any | pulled to AVSS | open | at most <!-- value macro_powerdown_current max -->0.2355 uA<!-- end value -->, sequencer included |

In power-down the sequencer is held in reset and the ladder is driven to code
0, the bias mirror turns every output current off, the buffer and trim DAC
stop, and an NMOS pulls VOUT to AVSS. The replica loop's PMOS finger and
divider are switched off, and its amplifier leaves the VS rail floating on its
decoupling capacitor, so a short power-down keeps VS close to its operating
point. The IBIAS source may stay on. Its 5 uA then flows into the bias diode
and is not counted in the power-down current.

| Power-down figure | Limit | Worst over the five corners | Source |
|---|---|---|---|
| AVDD and VREF current with EN low at code 512, IBIAS excluded | at most 1 uA | <!-- value powerdown_current worst -->0.02859 uA (ff_hot)<!-- end value --> | extracted |
| Whole macro with the sequencer as transistors, EN low from the start, code 512, IBIAS excluded | at most 1 uA | <!-- value macro_powerdown_current worst -->0.2355 uA (ss_cold)<!-- end value --> | extracted macro |
| Wake-up after 100 us of power-down, code 512, to 0.5 LSB | at most 10 us | <!-- value wakeup_512 worst -->6.528 us (sf_cold)<!-- end value --> | extracted |
| Wake-up after 100 us of power-down, code 86, to 0.5 LSB | at most 10 us | <!-- value wakeup_86 worst -->6.505 us (sf_cold)<!-- end value --> | extracted |
| Wake-up with VS starting at 0 V, code 512, to 0.5 LSB | at most 10 us | <!-- value wakeup_vs_zero worst -->6.507 us (sf_cold)<!-- end value --> | extracted |
| Highest VOUT while AVDD ramps from 0 in 10 us with EN low, 10 pF | at most 50 mV | <!-- value powerup_vout worst -->11.57 mV (ss_cold)<!-- end value --> | extracted |

The first figure holds the analog core with the sequencer in d_cosim, which
draws no supply current, and is mostly the off leakage of the eleven switch
drivers. The second holds the whole drawn macro, extracted with its routed
sequencer, output buffers and antenna diode as transistors, over the three
corners tt, ss_cold and ff_hot. Its worst corner is ss_cold, where 13
hold-repair delay cells (dlygate4sd3_1) of the sequencer draw 18 nA each
through a 0.42 um by 0.5 um pfet_01v8_hvt that is off. The kit's model bin for
that device fails BSIM4's own parameter check at the ss corner, so the cold
figure rests on a model bin that the simulator itself flags. Wake-up is counted from EN rising to VOUT
within 0.5 LSB of its settled value. After a long power-down VS has leaked to
0 V, and the wake-up with VS at 0 V covers that case.

## Transfer function

VOUT follows VREF x code / 1024, so 1 LSB is 1.171875 mV at VOUT, and the
ladder tap carries half of VOUT. The specified span runs from code 86
(0.1 V) to code 938 (1.1 V). Codes outside the span are accepted, but the
buffer is not specified there. VREF sets the gain directly, so any error of the
reference appears one to one at the output.

![VOUT of the function bench at tt](figures/function_tt.png)

The plot comes from the function bench at tt, which powers the macro up from
zero and then steps through codes 86, 128, 511, 512 and 938, untrimmed and
without mismatch. Every drawn block is simulated as extracted from its
layout (the function bench at tt of `make signoff`, the CI run at commit
7829b01).

## Electrical characteristics

Each row below is a limit of the specification or of the project, with the
least, typical and greatest figure over the runs listed in the last column.
Typ is the figure at tt, or the median of the tt samples where the row has
mismatch samples. The source column says how each figure was made.

| Source | Meaning |
|---|---|
| model | The numpy ladder model, with every leg, rung and switch resistance solved from operating points of the extracted ladder array in each mismatch sample |
| extracted | Transistor simulation of the drawn core extracted as one from its layout (capacitance only), every block and the straps between them, with the sequencer in d_cosim |
| extracted macro | Transistor simulation of the whole drawn macro extracted as one (capacitance only), with the routed sequencer's standard cells as transistors |
| layout | A figure of the drawn geometry: an outline, or a resistance that a layout script computes from its shapes and the kit's sheet and via values |
| schematic | Transistor simulation of the schematics, with estimated wire loads between the blocks |
| logic | Icarus simulation of the sequencer, or the routed sequencer from the stock OpenROAD flow |

A row that says "not run" has no figure in the run that made the table.

<!-- electrical characteristics: generated by scripts/datasheet_table.py, begin -->

| Parameter | Limit | Min | Typ | Max | Unit | Source | Worst at | Runs |
|---|---|---|---|---|---|---|---|---|
| Output error at sampled codes from power-up, untrimmed, mismatch off, typical | ≤ 4 | 0.6611 | 0.6611 | 0.6611 | LSB | extracted | tt (0.6611) | tt |
| Output error at sampled codes from power-up, untrimmed, mismatch off | ≤ 4 | 0.6611 | 0.6611 | 0.8804 | LSB | extracted | sf_cold (0.8804) | tt, ss_cold, ff_hot, sf_cold, fs_cold |
| DNL, largest magnitude over all codes, model | ≤ 0.9 | 0.04212 | 0.09402 | 0.2868 | LSB | model | ff_hot sample 16 (0.2868) | tt (20 samples), ss_cold (20 samples), ff_hot (20 samples), sf_cold (20 samples), fs_cold (20 samples) |
| DNL stretch goal, model | ≤ 0.5, goal | 0.04212 | 0.09402 | 0.2868 | LSB | model | ff_hot sample 16 (0.2868) | tt (20 samples), ss_cold (20 samples), ff_hot (20 samples), sf_cold (20 samples), fs_cold (20 samples) |
| INL, endpoint fit over 0.1 V to 1.1 V, largest magnitude, model | ≤ 1.5 | 0.05757 | 0.1012 | 0.2236 | LSB | model | ff_hot sample 16 (0.2236) | tt (20 samples), ss_cold (20 samples), ff_hot (20 samples), sf_cold (20 samples), fs_cold (20 samples) |
| Model against transistors, INL at sampled codes, largest difference | ≤ 0.2 | 0.00646 | 0.00815 | 0.04174 | LSB | model | sf_cold sample 4 (0.04174) | tt (5 samples), ss_cold (5 samples), ff_hot (5 samples), sf_cold (5 samples), fs_cold (5 samples) |
| Switch-resistance error at the 511 to 512 carry, mismatch off | −0.2 to 0.2 | −0.04891 | 0.02271 | 0.03811 | LSB | extracted | sf_cold (−0.04891) | tt, ss_cold, ff_hot, sf_cold, fs_cold |
| Offset at code 128 after trim, trim chosen at 27 C and 1.8 V | −2 to 2 | −0.2872 | 0.01181 | 0.3106 | LSB | extracted | ss_cold sample 1 (0.3106) | tt (10 samples), ss_cold (10 samples), ff_hot (10 samples), sf_cold (10 samples), fs_cold (10 samples) |
| Offset at code 128 before trim, quoted | quoted | −4.277 | 1.405 | 4.445 | LSB | extracted | sf_cold sample 4 (4.445) | tt (10 samples), ss_cold (10 samples), ff_hot (10 samples), sf_cold (10 samples), fs_cold (10 samples) |
| Buffer input offset before trim, one sigma | ≤ 2.3 (sigma) | 1.419 | 1.419 | 1.419 | mV | extracted | tt, sigma of 30 samples (1.419) | tt, sigma of 30 samples |
| Output shift from trim code 0 to 127, at the trim conditions | ≥ 31.75 | 32.83 | 38.37 | 43.51 | LSB | extracted | ff_hot temp=27 vdd=1.8 (32.83) | tt, ss_cold, ff_hot, sf_cold, fs_cold |
| Step from 0.1 V to 1.1 V settles to 0.5 LSB | ≤ 2 | 0.3672 | 0.4166 | 0.4166 | us | extracted | tt (0.4166) | tt, ss_cold, ff_hot, sf_cold, fs_cold |
| Settling stretch goal | ≤ 1, goal | 0.3672 | 0.4166 | 0.4166 | us | extracted | tt (0.4166) | tt, ss_cold, ff_hot, sf_cold, fs_cold |
| AVDD and VREF current at code 512, load current excluded | ≤ 350 | 277.5 | 277.5 | 277.5 | uA | extracted | tt (277.5) | tt |
| Test-mode carry steps against a static sweep at the same codes | ≤ 0.2 | 0.001365 | 0.001365 | 0.001365 | LSB | extracted | tt (0.001365) | tt |
| Replica-loop OTA open-loop DC gain | ≥ 70 | 93.25 | not run | 93.25 | dB | extracted | ss_cold (93.25) | ss_cold |
| Replica loop phase margin with its decoupling capacitor | ≥ 45 | 71.07 | 85.98 | 87.78 | deg | extracted | sf_cold (71.07) | tt, ss_cold, ff_hot, sf_cold, fs_cold |
| Output buffer phase margin into 10 pF and 5 kOhm | ≥ 45 | 60.2 | 61.95 | 63.8 | deg | extracted | ff_hot (60.2) | tt, ss_cold, ff_hot, sf_cold, fs_cold |
| Self-checking sequencer bench, failed checks | ≤ 0 | 0 | 0 | 0 |  | logic | tt (0) | tt |
| Reset test in Icarus, outputs unknown after reset | ≤ 0 | 0 | 0 | 0 |  | logic | tt (0) | tt |
| Sequencer setup slack, worst of slow and fast corners, 5% derate | ≥ 0 | 2397 | 2397 | 2397 | ns | logic | tt (2397) | tt |
| Sequencer hold slack, worst of slow and fast corners, 5% derate | ≥ 0 | 0.125 | 0.125 | 0.125 | ns | logic | tt (0.125) | tt |
| Sequencer routed by the stock flow, violations after routing | ≤ 0 | 0 | 0 | 0 |  | logic | tt (0) | tt |
| Replica-loop OTA gain at every corner, so that the loop gain stays at 20 dB or more | ≥ 85 | 93.15 | 93.33 | 93.36 | dB | extracted | fs_cold (93.15) | tt, ss_cold, ff_hot, sf_cold, fs_cold |
| VS rail, at least 0.75 V for the gate inverters and at most AVDD | 0.75 to 1.98 | 0.8326 | 0.9874 | 1.088 | V | extracted | sf_cold (0.8326) | tt, ss_cold, ff_hot, sf_cold, fs_cold |
| Step from 1.1 V to 0.1 V settles to 0.5 LSB, printed | ≤ 2, goal | 0.3639 | 0.4349 | 0.4355 | us | extracted | ss_cold (0.4355) | tt, ss_cold, ff_hot, sf_cold, fs_cold |
| VOUT/2 - TEST_OUT against the buffer's own input offset in test mode | ≤ 0.1 | 0.0242 | 0.0242 | 0.0242 | mV | extracted | tt (0.0242) | tt |
| TEST_OUT against the ideal ladder tap under the tester's load, in LSB of the tap (VREF/2048) | ≤ 0.5 | 0.3111 | 0.3111 | 0.3111 | LSB | extracted | tt (0.3111) | tt |
| Break-before-make gap of a switch driver as its bit turns on, GN falling to GP falling | 1 to 5 | 1.914 | 2.345 | 3.417 | ns | extracted | ff_hot (1.914) | tt, ss_cold, ff_hot, sf_cold, fs_cold |
| Break-before-make gap of a switch driver as its bit turns off, GP rising to GN rising | 1 to 5 | 1.94 | 2.435 | 3.859 | ns | extracted | ff_hot (1.94) | tt, ss_cold, ff_hot, sf_cold, fs_cold |
| Buffer open-loop DC gain into 5 kOhm, worst of 0.1 V and 1.1 V out | ≥ 75 | 78.28 | 80.99 | 81.01 | dB | extracted | sf_cold (78.28) | tt, ss_cold, ff_hot, sf_cold, fs_cold |
| VREF pin to the farthest PMOS switch source: the core's ladder strap and the array's VREF plate in series | ≤ 0.5 | 0.4713 | 0.4713 | 0.4713 | ohm | logic | tt (0.4713) | tt |
| Farthest NMOS switch source to the AVSS pin: the array's VSS plate and the core's quiet return strap in series | ≤ 0.5 | 0.4908 | 0.4908 | 0.4908 | ohm | logic | tt (0.4908) | tt |
| Buffer output to the VOUT pin, outside the feedback loop, where each ohm costs 0.19 LSB at 1.1 V into 5 kOhm | ≤ 0.25 | 0.0754 | 0.0754 | 0.0754 | ohm | logic | tt (0.0754) | tt |
| AVDD and VREF current with EN low at code 512, IBIAS source excluded, averaged over the last 50 us of 100 us of power-down | ≤ 1 | 0.001917 | 0.002493 | 0.02859 | uA | extracted | ff_hot (0.02859) | tt, ss_cold, ff_hot, sf_cold, fs_cold |
| AVDD and VREF current with EN low from the start at code 512, IBIAS source excluded, averaged from 10 us to 20 us | ≤ 1 | 0.001215 | 0.00167 | 0.01408 | uA | extracted | ff_hot (0.01408) | tt, ss_cold, ff_hot, sf_cold, fs_cold |
| EN rising after 100 us of power-down from a settled run at code 512, to VOUT within 0.5 LSB of its settled value | ≤ 10 | 4.773 | 5.544 | 6.528 | us | extracted | sf_cold (6.528) | tt, ss_cold, ff_hot, sf_cold, fs_cold |
| EN rising after 100 us of power-down from a settled run at code 86, to VOUT within 0.5 LSB of its settled value | ≤ 10 | 4.776 | 5.513 | 6.505 | us | extracted | sf_cold (6.505) | tt, ss_cold, ff_hot, sf_cold, fs_cold |
| EN rising at code 512 with VS starting at 0 V, to VOUT within 0.5 LSB of its settled value | ≤ 10 | 4.744 | 5.526 | 6.507 | us | extracted | sf_cold (6.507) | tt, ss_cold, ff_hot, sf_cold, fs_cold |
| Highest VOUT while AVDD ramps from 0 in 10 us with EN low, 10 pF and no resistor | ≤ 50 | 9.223 | 10.68 | 11.57 | mV | extracted | ss_cold (11.57) | tt, ss_cold, ff_hot, sf_cold, fs_cold |
| DNL with mismatch off at every corner, from switch resistance, wiring and the VREF source alone, model | ≤ 0.9 | 0.02835 | 0.03292 | 0.04791 | LSB | model | sf_cold (0.04791) | tt, ss_cold, ff_hot, sf_cold, fs_cold |
| Output noise from 1 Hz to 100 MHz at code 512, estimate from .noise on the buffer and trim DAC driven from the ladder's resistance, model | quoted | 0.1966 | 0.2202 | 0.2351 | LSB | model | ff_hot sample 8 (0.2351) | tt (20 samples), ss_cold (20 samples), ff_hot (20 samples), sf_cold (20 samples), fs_cold (20 samples) |
| VS in every mismatch sample, at least 0.75 V for the gate inverters | ≥ 0.75 | 0.8229 | 0.9879 | 1.191 | V | extracted | sf_cold sample 19 (0.8229) | tt (20 samples), ss_cold (20 samples), ff_hot (20 samples), sf_cold (20 samples), fs_cold (20 samples) |
| AVDD - VS in every mismatch sample, so that the loop regulates below the rail | ≥ 0.1 | 0.5927 | 0.8121 | 0.9731 | V | extracted | fs_cold sample 10 (0.5927) | tt (20 samples), ss_cold (20 samples), ff_hot (20 samples), sf_cold (20 samples), fs_cold (20 samples) |
| Replica loop gain at low frequency in every mismatch sample | ≥ 20 | 45.2 | 55.63 | 71.39 | dB | extracted | ff_hot sample 10 (45.2) | tt (20 samples), ss_cold (20 samples), ff_hot (20 samples), sf_cold (20 samples), fs_cold (20 samples) |
| Replica loop phase margin with its decoupling capacitor in every mismatch sample | ≥ 45 | 68.1 | 85.91 | 88.82 | deg | extracted | sf_cold sample 19 (68.1) | tt (20 samples), ss_cold (20 samples), ff_hot (20 samples), sf_cold (20 samples), fs_cold (20 samples) |
| Outline of the drawn macro, the core's bounding box | ≤ 1e+06 | 9.961e+05 | 9.961e+05 | 9.961e+05 | um2 | layout | the bounding box of dac10 (9.961e+05) | layout |
| AVDD plus VREF current with EN low from the start, the sequencer's leakage included, averaged from 10 us to 20 us | ≤ 1 | 0.002786 | 0.002786 | 0.2355 | uA | extracted | ss_cold (0.2355) | tt, ss_cold, ff_hot |
| Worst carry step at VOUT from the sequencer against the static sweep, first two carries | ≤ 0.2 | 0.001536 | 0.001536 | 0.001536 | LSB | extracted | tt (0.001536) | tt |
| Step at TAP across the 511 to 512 carry, in LSB of the tap (VREF/2048), minus one, on the whole core as extracted (capacitance only; the straps' resistance is in the layout script's strap table) | −0.5 to 0.5 | −0.01508 | 0.02249 | 0.03788 | LSB | extracted | ff_hot (0.03788) | tt, ss_cold, ff_hot |
| Step error at the 511 to 512 carry at TAP, in LSB of the tap, with the array's gates driven from fixed levels (VS at 1.0 V) | −0.2 to 0.2 | −0.006462 | 0.02424 | 0.03449 | LSB | extracted | ff_hot (0.03449) | tt, ss_cold, ff_hot |
| HALF against VREF/2 with mismatch off, from the divider switches and the drawn wiring, so that it stays a tenth of the loop's input-error budget (0.3 mV sigma) | −0.03 to 0.03 | −0.0119 | −0.005552 | −0.005552 | mV | extracted | ss_cold (−0.0119) | tt, ss_cold, ff_hot |
| VS in every mismatch sample with the replica extracted with resistance and the loop closed by the amplifier, at least 0.75 V for the gate inverters | ≥ 0.75 | 0.8973 | 0.9258 | 0.9981 | V | extracted | ss_cold sample 2 (0.8973) | tt (5 samples), ss_cold (5 samples), ff_hot (5 samples) |
| Drawn area of the replica and divider, so that the block fits its place beside the ladder array | ≤ 1.2e+05 | 9.874e+04 | 9.874e+04 | 9.874e+04 | um2 | layout | the bounding box of vs_replica (9.874e+04) | layout |
| Open-loop DC gain of the amplifier alone, closed at DC by a replica-like slope, so that the loop gain stays at 20 dB or more in every mismatch sample | ≥ 85 | 93.07 | 93.32 | 93.36 | dB | extracted | ss_cold (93.07) | tt, ss_cold, ff_hot |
| Drawn area of the amplifier with its Miller and decoupling capacitors, so that the block fits its place beside the ladder array | ≤ 1.2e+05 | 1.083e+05 | 1.083e+05 | 1.083e+05 | um2 | layout | the bounding box of vs_ota (1.083e+05) | layout |
| Open-loop DC gain of the drawn buffer into 10 pF and 5 kOhm, worst of 0.1 V and 1.1 V out, fed from 5 uA and 10 kOhm | ≥ 75 | 76.81 | 79.2 | 79.2 | dB | extracted | ss_cold (76.81) | tt, ss_cold, ff_hot |
| Smallest step of the TAP current over the 127 code changes, as a fraction of the mean step, fed from 1.25 uA with TAP and FB at 0.15 V, so that the trim is monotonic with margin | ≥ 0.5 | 0.9393 | 0.9428 | 0.9462 |  | extracted | ss_cold (0.9393) | tt, ss_cold, ff_hot |
| Break-before-make gaps of one driver into one switch's gates, GN falling to GP falling as the bit turns on and GP rising to GN rising as it turns off, each judged | 1 to 5 | 1.986 | 2.515 | 4.157 | ns | extracted | ss_cold (4.157) | tt, ss_cold, ff_hot |
| Each output's current against its ideal ratio to the 5 uA IBIAS (1, 1/2 and 1/4), into the input diodes of the buffer, VS amplifier and trim DAC, each judged | −5 to 5 | −0.7317 | 0.6237 | 1.495 | % | extracted | ff_hot (1.495) | tt, ss_cold, ff_hot |
| Highest on-resistance from TAP to TEST_OUT with TAP from 0.05 V to 0.55 V, fed through the ladder's 10 kOhm into the tester's 10 MOhm and 20 pF | ≤ 2000 | 621.3 | 712.6 | 993.5 | ohm | extracted | ss_cold (993.5) | tt, ss_cold, ff_hot |

Generated by scripts/datasheet_table.py from `make signoff` at commit b7ff809. Typ is the tt value, or the median of the tt samples.

<!-- electrical characteristics: end -->

## Linearity

DNL and INL are shown on the model, because a transistor sweep of all 1024
codes at every corner and mismatch sample takes far longer than a sign-off run.
The linearity bench simulates the ladder with its drivers and the VS loop at a
few codes in each mismatch sample, solves every leg, rung and switch resistance
from the probed ladder nodes, adds the drawn wiring of every path and the
VREF and VSS plates as resistor networks, and then solves all 1024 codes. INL
uses an endpoint fit over codes 86 to 938.

![DNL and INL of the worst sample](figures/linearity_worst.png)

The largest DNL over the samples and corners of the run behind the
electrical characteristics is <!-- value dnl worst -->0.2868 LSB (ff_hot sample 16)<!-- end value -->,
and the largest INL is <!-- value inl worst -->0.2236 LSB (ff_hot sample 16)<!-- end value -->.
The plot shows the worst of the 105 linearity runs of that sign-off run
(`make signoff`, the CI run at commit 7829b01), drawn by
scripts/plot_linearity.py. In this sample the 767 to 768 carry sets both the
DNL and the INL. A longer run of 200 mismatch samples at ff_hot on the model
gave a worst DNL of 0.2945 LSB and a worst INL of 0.2168 LSB, with no sample
over 0.5 LSB (`make sweep-dnl` at commit d7c47fb, with the rails' networks,
extracted array, replica loop, buffer and trim DAC and schematic drivers and
bias, whose table is committed with the long sweeps). The MSB leg, the MSB-1
leg and the rung from node 8 to TAP are drawn at four times the area of the
other legs, which halves their mismatch, because these three resistors set the
511 to 512 carry. With unit legs the same sweep gave 0.709 LSB.

The VREF and VSS plates add at most 0.351 Ohm between a pin and a switch
source. In the linearity bench at tt they move the 512 carry by −0.0013 LSB,
the DNL by at most 0.0023 LSB and the INL by at most 0.0032 LSB against the
same solve without them (model, `signoff sim signoff/dac10.toml linearity
--corner tt`, three samples).

The model agrees with the transistors on INL at 17 sampled codes within
<!-- value model_agreement max -->0.04174 LSB<!-- end value -->
(specification limit 0.2 LSB).
A sweep of the transistor core over all 1024 codes at tt in two mismatch
samples (`make sweep-codes`, extracted ladder array) matched the model within
0.0099 LSB of INL and 0.0022 LSB of DNL.

## Offset and trim

The buffer's untrimmed input offset is trimmed at the output by a 7-bit current
DAC. It sources TRIM x Iu into the ladder tap and a fixed 32 x Iu into the
buffer's inverting node, so the output moves by (TRIM - 64) x Iu x R. The step
is a resistor times a bias current and drifts only with the resistor's
temperature coefficient.

| Parameter | Figure | Source |
|---|---|---|
| Trim span, code 0 to 127, at 27 C and 1.8 V | <!-- value trim_span typ -->38.37 LSB<!-- end value --> at tt | schematic |
| Trim step at tt, fitted over codes 0 to 127 | 0.302 LSB | schematic |
| Buffer input offset before trim, one sigma | <!-- value buffer_offset_sigma typ -->1.419 mV<!-- end value --> | schematic |
| Offset at code 128 before trim, least | <!-- value offset_untrimmed min -->−4.277 LSB<!-- end value --> | extracted |
| Offset at code 128 before trim, greatest | <!-- value offset_untrimmed max -->4.445 LSB<!-- end value --> | extracted |
| Offset at code 128 after trim, least | <!-- value offset_trimmed min -->−0.2872 LSB<!-- end value --> | extracted |
| Offset at code 128 after trim, greatest | <!-- value offset_trimmed max -->0.3106 LSB<!-- end value --> | extracted |

The trim span and the offsets come from the run behind the electrical
characteristics, over all of its corners and mismatch samples.

![Trim transfer at tt](figures/trim_tt.png)

The trim bench holds the buffer and trim DAC at a tap of 0.075 V, fed through
10 kOhm like the ladder's, and sweeps TRIM over nine codes at tt, 27 C and
1.8 V (`signoff sim signoff/dac10.toml trim --corner tt`, schematics). The
step in the table is fitted to that sweep by scripts/plot_trim.py.

To trim a die, set CODE to 128 at 27 C and AVDD = 1.8 V, so that the ideal
output is 0.150 V (VREF x 128 / 1024). Find TRIM by successive approximation
from the MSB down, keeping each bit when VOUT stays at or below 0.150 V. Then
try the next code up and keep whichever of the two lands closer to 0.150 V.
Store the code and hold it at every temperature and supply. The offset rows
above follow this procedure in each mismatch sample, with the trim chosen at
27 C and 1.8 V for each process corner and then held at the corner's own
supply and temperature.

## Dynamic performance

### Settling

A step from code 86 to 938 (0.1 V to 1.1 V) settles to 0.5 LSB within
<!-- value settling typ -->0.4166 us<!-- end value --> at tt, and within
<!-- value settling worst -->0.4166 us (tt)<!-- end value --> at the worst of the runs
behind the electrical characteristics. The falling step settles within
<!-- value settling_falling typ -->0.4349 us<!-- end value --> at tt. The plot
comes from the settling bench at tt of the same run (`make signoff`, the CI run
at commit 7829b01), drawn by scripts/plot_settling.py.

![Settling of the full-scale steps at tt](figures/settling_tt.png)

### Glitch at the major carry

The largest glitch comes at the 511 to 512 carry, where every switch of the
ladder changes state. VOUT spikes upward for about 0.1 us before it settles on
the new code. The figures below come from the function bench at tt
(`make signoff`, the CI run at commit 7829b01, every drawn block
extracted), measured from its VOUT waveform by
scripts/plot_glitch.py.

| Parameter at tt | Figure |
|---|---|
| Peak excursion beyond the two code levels | +70.5 LSB (83 mV), 8 ns after the code change |
| Glitch area outside the two code levels | 7.3 nV s |
| Settled to 0.5 LSB of code 512 | 0.22 us after the code change |

If your application is sensitive to this spike, filter VOUT or ignore it for
0.3 us after a code change across the major carry.

![Glitch at the 511 to 512 carry at tt](figures/carry_glitch_tt.png)

### Power-up

Hold EN low while AVDD comes up. VOUT then stays below
<!-- value powerup_vout worst -->11.57 mV (ss_cold)<!-- end value --> while AVDD ramps from 0 in 10 us
with 10 pF on VOUT (powerup bench, every corner). With EN high during the ramp,
VOUT is not held low. Until the replica loop has raised VS, every ground switch
is open and the legs of the set bits pull the tap toward VREF, so VOUT can rise
well above the code's level, the more the higher the code, and returns to the
code once VS is up. The plot of the function bench at tt under Transfer
function shows this hump at code 86, about 8 us into the ramp. Keep any load
that must not see it disconnected, or keep EN low, until AVDD is up.

After AVDD, VREF and IBIAS are up and EN rises for the first time, the replica
loop has to charge the VS decoupling capacitor before the ground switches
match the VREF switches. Wait for the time below before you rely on the
output's linearity. Code 512 barely depends on VS, so VOUT itself settles far
sooner (the wake-up with VS at 0 V in the table of modes).

| VS settled within 10 mV of its operating point, from the start of a 10 us supply ramp with EN high, bias current applied from 5 us to 15 us | Figure |
|---|---|
| tt | 51.9 us |
| ss_cold | 14.9 us |
| ff_hot | 102.3 us |
| sf_cold | 16.3 us |
| fs_cold | 27.1 us |

The figures come from the vs_loop bench (startup_settle_us) in the sign-off
run behind the electrical characteristics (`make signoff`, the CI run at
commit 7829b01). The bench holds the extracted replica loop and ladder array
and the eleven switch drivers at code 512, and feeds the VS amplifier its
bias current ramped from zero at 5 us to full at 15 us. ff_hot is the
slowest corner. With IBIAS present while AVDD rises, VS settles later than
the table gives; that case has no figure here.

## Noise

The output noise is an estimate from an ngspice .noise analysis, since
ngspice devices make no noise in a transient analysis. The linearity bench
runs it in every sample on the buffer and trim DAC at trim code 64
and at the output level of code 512. The ladder drives the buffer through its
own Thevenin resistance at TAP (about 10 kOhm), and VOUT drives 10 pF in
parallel with 5 kOhm. The noise is integrated from 1 Hz to 100 MHz. Most of it
lies between 300 kHz and 30 MHz, so a filter after VOUT lowers it.

| Output noise, 1 Hz to 100 MHz, estimate | Minimum | Typical | Maximum | Source |
|---|---|---|---|---|
| In LSB rms (1 LSB = 1.171875 mV) | <!-- value output_noise min -->0.1966 LSB<!-- end value --> | <!-- value output_noise typ -->0.2202 LSB<!-- end value --> | <!-- value output_noise max -->0.2351 LSB<!-- end value --> | model, from .noise |

## Supply and reference current

The supply bench holds code 512 at tt and averages both supply currents after
the macro has settled (`signoff sim signoff/dac10.toml supply --corner tt`,
extracted ladder array with schematic blocks).

| Current at code 512, tt | Figure |
|---|---|
| AVDD, with the 120 uA that VOUT delivers into 5 kOhm | 280.0 uA |
| AVDD, without the load current | 160.1 uA |
| VREF | 117.4 uA |
| AVDD and VREF, load current excluded | 277.5 uA |

The VREF current has two parts. The replica pair and its divider draw a
steady share, about 95 uA at tt (the supply bench's 117.4 uA less the
ladder's 22.5 uA at code 512). The ladder's own share changes with the code.
On the model, in the worst linearity sample at tt, it is 22.5 uA at code 512
and largest at code 853, with 89.1 uA (scripts/plot_linearity.py on
`signoff sim signoff/dac10.toml linearity --corner tt`). The reference must
therefore supply up to about 185 uA at tt. Keep its output impedance at 2 Ohm
or below, the value with which the macro is verified.

## Test mode

In test mode the sequencer steps the ladder through its ten carries on TCLK,
and the test mux connects the ladder tap to TEST_OUT. The tester reads each
carry twice, at VOUT through the buffer and at TEST_OUT straight from the
ladder, so it can tell a ladder error from a buffer error.

### Sequence

Carry k is the step from code c - 1 to code c, with c = 512 + 2^k for k = 0
to 8 and c = 512 for the major carry k = 9. Every code lies inside the output
span. The carries run in order of k, each code is held for two TCLK periods
(8 us), and the whole sequence of 20 codes takes 160 us and then repeats from
carry 0.

| Carry k | Lower code | Upper code | Lower code held from | Upper code held from |
|---|---|---|---|---|
| 0 | 512 | 513 | t3 | t3 + 8 us |
| 1 | 513 | 514 | t3 + 16 us | t3 + 24 us |
| 2 | 515 | 516 | t3 + 32 us | t3 + 40 us |
| 3 | 519 | 520 | t3 + 48 us | t3 + 56 us |
| 4 | 527 | 528 | t3 + 64 us | t3 + 72 us |
| 5 | 543 | 544 | t3 + 80 us | t3 + 88 us |
| 6 | 575 | 576 | t3 + 96 us | t3 + 104 us |
| 7 | 639 | 640 | t3 + 112 us | t3 + 120 us |
| 8 | 767 | 768 | t3 + 128 us | t3 + 136 us |
| 9 | 511 | 512 | t3 + 144 us | t3 + 152 us |

Here t3 is the third rising TCLK edge after TEST_EN rises. The rise of TEST_EN
passes two TCLK flip-flops before the sequencer starts, so TEST_EN may rise at
any time. If it rises on a TCLK edge, that edge may or may not count as the
first, and the sequence starts on the second or third edge after it. Until t3
the ladder follows CODE, while TEST_OUT is already connected and the trim
currents are already off. One TCLK period is 4 us.

### Timing

```
TCLK        ____/‾‾‾‾\____/‾‾‾‾\____/‾‾‾‾\____/‾‾‾‾\____/‾‾‾‾\____/‾‾‾‾\____/‾‾‾‾\____/‾‾‾‾\____/‾‾‾‾\____/‾‾‾‾\____/‾‾‾
TCLK edge       1         2         3         4         5         6         7         8         9
TEST_EN     _/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
ladder code  CODE                   X 512               X 513               X 513               X 514
TEST_OUT    _X tap of CODE          X tap of 512        X tap of 513        X tap of 513        X tap of 514
sample                                                 ^                   ^                   ^
```

Sample VOUT and TEST_OUT at the end of each code, 0.2 us before the rising
TCLK edge that ends it. Each code has then had almost 8 us to settle, against
a settling time of less than 2 us. Take the carry steps as

    carry error at VOUT     = (VOUT(c) - VOUT(c - 1)) / (VREF / 1024) - 1
    carry error at TEST_OUT = (TEST_OUT(c) - TEST_OUT(c - 1)) / (VREF / 2048) - 1

in LSB of VOUT and LSB of the tap. Pull TEST_EN low to leave test mode. The
sequencer resets at once, even with TCLK stopped, and the ladder returns to
CODE.

### Separating buffer offset from ladder error

TEST_OUT carries the ladder tap, so a carry error measured at TEST_OUT belongs
to the ladder alone. The trim currents are off in test mode, so

    buffer input offset = VOUT / 2 - TEST_OUT

at any code of the sequence, with no trim in it. The ladder's output
resistance is 10 kOhm, so a tester load of 10 MOhm pulls the tap, and with it
VOUT, 0.1 % low (about 0.5 LSB of the tap at code 512). This does not matter
for the carry steps. To compare TEST_OUT with the ideal tap, scale the ideal
tap by 10 MOhm / (10 MOhm + 10 kOhm), or load TEST_OUT more lightly. The load
current also drops a little voltage across the test mux, which enters
VOUT / 2 - TEST_OUT. The table gives both errors at tt under the 10 MOhm and
20 pF load.

| Test-mode figure at tt | Figure | Source |
|---|---|---|
| Carry steps in test mode against a static sweep, VOUT and TEST_OUT | <!-- value test_mode typ -->0.001365 LSB<!-- end value --> | extracted |
| VOUT / 2 - TEST_OUT against the buffer's own input offset | <!-- value test_mode_separation typ -->0.0242 mV<!-- end value --> | extracted |
| TEST_OUT against the ideal ladder tap, in LSB of the tap | <!-- value test_mode_tap typ -->0.3111 LSB<!-- end value --> | extracted |
| Carry steps at VOUT over the first two carries, sequencer as transistors | <!-- value macro_testmode_carry typ -->0.001536 LSB<!-- end value --> | extracted macro |

The first rows run the sequencer in d_cosim over all ten carries. The last
runs the whole extracted macro, with the routed sequencer at transistor level,
from a settled VS over carries 0 and 1, against operating points at codes 512,
513 and 514.

## Layout

![Layout of the ladder array](figures/ladder_array_layout.png)

The ladder array is drawn in Magic as one array of identical res_high_po units
with a ring of dummy units. The MSB leg, the MSB-1 leg and the rung from node 8
to TAP are built of units at four times the area, two strings of eight
segments in parallel for each half, and share one centroid in the middle of
the array. The switches sit in a row along one edge with the same
orientation. Every ladder node, switch node, VREF, VS and TAP is labelled in
the top cell.

Each switch's source stripes land on a metal2 piece of their own, which a via
stack on each side joins to a metal5 plate: VREF over the PMOS switches and VSS
over and below the NMOS switches. The VREF and VSS pins are at the centres of
the plates, so connect the reference and the analog ground there, across the
plate's height. The shunt returns to the VSS plate through its own strap.
`make layout` prints the wiring resistance of every leg and rung path, of every
path from a pin to a switch source (at most 0.351 Ohm against a budget of
0.5 Ohm) and of the NMOS drain straps, and writes no GDS when a rung is more
than 1 Ohm from half its leg or a rail path is over budget. The linearity model
solves the two plates as resistor networks together with the ladder.

![The drawn analog blocks](figures/drawn_blocks.png)

Seven more blocks are drawn, each by a short Magic script under `layout/`, and
each passes DRC and LVS in a sign-off configuration of its own. The macro's
benches simulate every drawn block as extracted (capacitance only). The
switch driver's delay stages are sized for its drawn wiring, so its schematic
alone gives shorter break-before-make gaps than the drawn cell.

| Block | Size | Matching |
|---|---|---|
| ladder_array | 601 um x 547 um | Unit resistors with dummies, larger MSB units in common centroid, supply plates on metal5 |
| vs_replica | 210 um x 469 um | Replica fingers drawn as the ladder's switch fingers with dummies, string and divider halves in common centroid |
| vs_ota | 337 um x 321 um | Input pair and stacked mirror loads in common centroid, Miller and decoupling capacitors of cap_mim_m3_1 |
| buffer | 186 um x 266 um | Input pair and folding sinks in common centroid, feedback resistors interdigitated, Cc and Rz beside the output stage |
| trim_dac | 323 um x 286 um | Unit sources and reference units in one array, binary groups spread about its centre |
| switch_driver | 19 um x 219 um | One cell a switch, VS, AVDD and VSS rails from edge to edge, GP and GN on the top edge |
| bias | 161 um x 32 um | Reference diode and the 4 + 4 + 2 + 1 output units in one row about a common centroid, with end dummies |
| test_mux | 18 um x 18 um | Transmission gate and its inverter |

## Integration

![The dac10 macro](figures/dac10_macro.png)

dac10 is delivered as one drawn macro of 928.3 um by 1073.0 um
(<!-- value dac10_area typ -->9.961e+05 um2<!-- end value -->), with its origin at the
lower-left corner. `make layout` writes the GDS (`build/layout/dac10.gds`,
top cell dac10) and a LEF abstract of class BLOCK (`build/layout/dac10.lef`)
beside it. The structural netlist `spice/dac10.spice` holds the sequencer
(dac_logic), its eleven sky130_fd_sc_hd__buf_2 output buffers, the antenna
diode on EN and the analog core. Simulate dac_logic from
`spice/dac_logic_cosim.spice` (d_cosim), and compare the layout against the
gate-level view `build/flow/dac_logic_gates.spice`, which
`scripts/gate_spice.py` writes from the flow's final netlist and DEF with the
power pins and well taps added.

### Floorplan

The ladder array sits in the top-left corner with its supply plates facing
down. The eleven switch drivers stand in a row under it, each under its own
switch column. The trim DAC, the test mux and the buffer form the bottom tier,
and the buffer sits under the gap in the driver row where TAP leaves the
array. The replica fills the top-right corner, with the VS amplifier (turned
by 90 degrees) and the bias mirror under it. The sequencer and its output
buffers take the bottom-right corner, beside the digital pins. TAP and FB are
crossed by no code line. TEST_OUT leaves the tier over the bottom code lines
with a quiet metal4 plate between them, and the VS feed crosses the GP and GN
lines of the four right-hand drivers; both stand as open items of the
floorplan.

| Block | Lower-left corner (um) | Size (um) |
|---|---|---|
| ladder_array | 2, 526 | 601 x 547 |
| switch_driver, 11 | 33, 302 (row) | 19 x 219 each, row 560 wide |
| trim_dac | 8, 10 | 323 x 286 |
| test_mux | 338, 10 | 18 x 18 |
| buffer | 358, 10 | 186 x 266 |
| vs_replica | 606, 604 | 210 x 469 |
| vs_ota, turned | 606, 264 | 321 x 337 |
| bias | 615, 132 | 161 x 32 |
| dac_logic, routed | 864, 4 | 52.5 x 52.5 |
| sky130_fd_sc_hd__buf_2, 11 | 800, 12 (column) | one row each |

### Pins

Every pin is a rectangle on one metal that touches the outline. The LEF gives
each pin on its own metal and covers every other shape under OBS.

| Pin | Side | Metal | Position (um) | Size (um) |
|---|---|---|---|---|
| VREF | left | met5 | y 436.6 to 524.3 | 2.0 x 87.7 |
| AVSS | left | met5 | y 283.7 to 435.0 | 2.0 x 151.3 |
| AVDD | left | met3 | y 521.5 to 523.5 | 7.5 x 2.0 |
| TEST_OUT | bottom | met5 | x 341.5 to 343.1 | 1.6 x 2.0 |
| VOUT | bottom | met5 | x 438.9 to 483.4 | 44.5 x 2.0 |
| IBIAS | bottom | met5 | x 744.2 to 745.8 | 1.6 x 2.0 |
| EN | right | met3 | y 130.0 to 131.0 | 2.0 x 1.0 |
| TRIM0 to TRIM6 | right | met3 | y 134.0 + 4.0 x k, 1.0 high | 2.0 x 1.0 |
| TCLK | right | met3 | y 16.43 to 16.73 | 1.0 x 0.3 |
| CODE3 | right | met3 | y 19.15 to 19.45 | 1.0 x 0.3 |
| CODE9 | right | met3 | y 21.87 to 22.17 | 1.0 x 0.3 |
| TEST_EN | right | met3 | y 23.23 to 23.53 | 1.0 x 0.3 |
| CODE2 | right | met3 | y 24.59 to 24.89 | 1.0 x 0.3 |
| CODE5 | right | met3 | y 25.95 to 26.25 | 1.0 x 0.3 |
| CODE7 | right | met3 | y 27.31 to 27.61 | 1.0 x 0.3 |
| CODE4 | right | met3 | y 28.67 to 28.97 | 1.0 x 0.3 |
| CODE8 | right | met3 | y 38.19 to 38.49 | 1.0 x 0.3 |
| CODE0 | right | met3 | y 39.55 to 39.85 | 1.0 x 0.3 |
| CODE1 | right | met3 | y 40.91 to 41.21 | 1.0 x 0.3 |
| CODE6 | right | met3 | y 42.27 to 42.57 | 1.0 x 0.3 |

The CODE, TEST_EN and TCLK pins follow the order in which the flow placed the
sequencer's inputs, not bit order. Every digital pin is on the right edge, so
the macro can abut the digital part of the chip there.

### Power, reference and ground

Connect VREF and AVSS with metal5 over the whole height of each pin. Both
straps inside the macro are counted from the pin's edge, so a narrow
connection adds its own resistance in series with the ladder. AVSS is the one
point where the quiet analog return (ladder, replica, VS amplifier, buffer,
trim DAC, bias and test mux) meets the switching return of the drivers,
output buffers and sequencer. Keep any other current off the AVSS connection,
because its resistance adds to the ladder's. The sequencer and its output
buffers run on AVDD and AVSS, like the analog blocks.

The core's script prints every strap's resistance from its drawn shapes and
the kit's sheet and via values (source: layout), and writes no GDS when one
is over its budget. The extraction is capacitance only, so the linearity
model adds the ladder's two straps to the array's plates.

| Strap | From | To | Resistance | Budget |
|---|---|---|---|---|
| vref_ladder | VREF pin | array's VREF plate centre | 0.138 Ohm | 0.166 Ohm, so that VREF pin to every PMOS switch source stays within 0.5 Ohm (<!-- value ladder_vref_path_strap typ -->0.4713 ohm<!-- end value -->) |
| avss_quiet | array's VSS plate centre | AVSS pin | 0.140 Ohm | 0.149 Ohm, so that every NMOS switch source to the AVSS pin stays within 0.5 Ohm (<!-- value quiet_avss_path_strap typ -->0.4908 ohm<!-- end value -->) |
| vout | buffer OUT | VOUT pin | <!-- value vout_strap typ -->0.0754 ohm<!-- end value --> | 0.25 Ohm, since the load current flows there outside the feedback loop |
| avdd_buffer | AVDD pin | buffer AVDD | 38.2 Ohm | 50 Ohm, at most 14 mV of the buffer's headroom |
| vref_replica | VREF pin | replica VREF | 6.18 Ohm | 10 Ohm, which the replica loop cancels |
| avss_switching | farthest driver | AVSS pin | 18.6 Ohm | 30 Ohm |
| avss_sequencer | sequencer landing | AVSS pin | 26.6 Ohm | 50 Ohm |
| vs | VS amplifier | driver row | 6.97 Ohm | 10 Ohm, no DC current |
| fb | trim DAC FB | buffer FB | 22.0 Ohm | 50 Ohm |

The ladder's straps move the 512 carry by -0.0024 LSB and the INL by at most
0.0075 LSB at tt in the model (`signoff sim signoff/dac10.toml linearity
--corner tt` at commit d2b5c39).

### Routing over the macro

Route nothing over the macro. The LEF puts OBS on every layer from li1 to
met5 over the area that the macro's shapes take, which is nearly the whole
outline, because the ladder plates, TAP, FB and the replica loop use every
layer, and a line over TAP or FB couples straight into the output. Bring the supplies and the reference to the left edge, and the
digital inputs to the right edge, from outside the outline.

### Antenna

The sign-off runs no antenna rules, so `make layout` runs Magic's antenna
check on the extracted macro and fails on any violation. The macro passes
with none. The EN line to the sequencer carries an antenna diode
(sky130_fd_sc_hd__diode_2), and the trim DAC ties every metal3 piece of its
gate-only nets to an n-diode. The LEF gives each input's gate area
(ANTENNAGATEAREA) for the chip's own antenna check on the lines that reach
the pins.
