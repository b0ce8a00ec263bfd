Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and
worked only from the specification, the architecture and the locked limits.
They worked concrete cases by hand and with small numerical models, without
circuit simulation. A second reading of the plan later added cases S1 and S2.
The first whole circuit, run with the sign-off's fixed seeds, added cases R1 to
R4, and a reading of the changed replica loop added CR1 to CR4. A reading of
the power-down mode, the larger MSB legs and the drawn blocks added P1 to P4,
and a run of the signed-off macro in a fresh clone added R5 and R6. A reading
of the plan for the whole macro, with the drawn core it builds on, added M1 to
M4, and a run of the four drawn blocks in a fresh clone added R7 and R8.
Runs of the extracted macro's power-up added D1.
Each row below gives the failing case, its severity, the fix that the design
carries, and the bench or run that covers it. A covering run that does not
exist yet is marked pending, and stands in ``signoff/pending`` too.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A PMOS output stage driven by a PMOS-input stage with an NMOS mirror
       load needs 1.05 V of gate drive at code 86 and cannot source 294 uA
       with 0.52 V of Vsd at 1.1 V out and 1.62 V.
     - serious
     - Folded-cascode first stage (NMOS cascoded sinks, PMOS cascode
       mirror), whose output sits at AVDD - Vsg and drives the PMOS common
       source.
     - function at codes 86 and 938 at every corner; buffer_loop at 0.1 V
       and 1.1 V out
   * - DR2
     - With an NMOS mirror load the input pair leaves saturation at tap
       voltages near 0.05 V (Vsd -0.14 V at ff_hot), which covers codes 86
       and 128.
     - serious
     - The folded cascode puts the pair's drains near 0.2 V.
     - offset rows at code 128; function at code 86; buffer_loop gain at
       0.1 V out
   * - DR3
     - 127 steps of 0.25 LSB give exactly the 31.75 LSB minimum span, so a
       step 0.5 % small fails.
     - serious
     - Nominal step 0.30 LSB, so the span holds at res low.
     - trim span at every process corner at 27 C and 1.8 V
   * - DR4
     - A trim step set by a current over gm1 follows kT/q and shrinks 22 %
       from 27 C to -40 C, so a 4 mV seed ends at 1.35 mV after trim.
     - serious
     - The trim sources bias currents into TAP and the inverting node, so a
       step is a current times a resistor.
     - offset_trimmed, ten seeds at every corner
   * - DR5
     - At ff_hot a uniform 16 ohm switch costs -0.154 LSB at the 512
       carry, and 3 ohm of unseen MSB wiring takes it past -0.2 LSB.
     - serious
     - A metal resistor of half the switch resistance in each rung. Ron
       at most 2R/2500 at every corner. Wiring printed by the layout
       script and matched within 1 ohm.
     - switch_error at every corner on the extracted array; array_carry
       in the array's own configuration; the wiring check of
       ``make layout`` and its table in the layout note
   * - DR6
     - A small lvt OTA pair (2.4 mV sigma, 54 ohm of switch mismatch) can
       drive VS near 0.57 V, where the VS-rail inverters stop at -40 C, and
       39 % of seeds find no balance point.
     - serious
     - Input error sigma at most 0.35 mV from a pfet_01v8 pair of about
       1000 um2, an equal NMOS load, and string and divider resistors of at
       least 3000 um2. VS may rest at AVDD.
     - vs_loop VS figure held to 0.75 V .. AVDD at every corner; the VS loop
       in every seed of the linearity bench; see R1 for the fix that
       replaced this one
   * - DR7
     - The feedback factor from VS to M is -59 to -65 dB, so an OTA with
       70 dB only at ss_cold leaves no loop gain at hot corners.
     - serious
     - The project's own row holds the OTA gain at 85 dB or more at every
       corner.
     - vs_ota_gain_all_corners and vs_loop_stability at every corner
   * - DR8
     - The skewed corners were named the wrong way round, and fs at 1.62 V
       needs a VS of about 1.6 V.
     - minor
     - Corners sf_cold and fs_cold, both at 1.62 V and -40 C, with the
       kit's own meaning of sf and fs.
     - function, switch_error, settling and vs_loop at both corners; fs at
       1.62 V and 85 C in the crossing runs (``make crossings``)
   * - DR9
     - A synchronous reset never acts with TCLK stopped, and TEST_EN
       rising on a TCLK edge breaks recovery timing.
     - minor
     - Asynchronous assertion, release through two TCLK flip-flops, first
       code on the third rising edge.
     - logic_bench cases with TCLK stopped in reset and TEST_EN rising on a
       TCLK edge; logic_reset
   * - DR10
     - The worst-of-20 DNL statistics were optimistic, and more than four
       segments per unit raise the 99th percentile to 0.90 LSB.
     - minor
     - At most four segments per unit.
     - dnl row, 20 seeds at every corner on the model, with parameters
       solved from the extracted array
   * - S1
     - In test mode at code 512 with zero trim, the trim DAC's 64 unit
       currents add 11.3 mV at TAP, so the tester reads a ladder error of
       +19 LSB and a buffer offset of -11.3 mV on a perfect die. The
       carry rows cancel it and pass.
     - serious
     - MUXEN switches off both trim currents, into TAP and into the
       inverting node.
     - testmode rows test_mode_tap (TEST_OUT against the ideal tap) and
       test_mode_separation (VOUT/2 - TEST_OUT against the buffer's own
       input offset)
   * - S2
     - Equal wiring of 20 ohm in every leg and rung meets a 1 ohm match
       rule but breaks the 2:1 ratio, which adds 0.17 LSB to the 512 step,
       and capacitance-only extraction hides it from every bench.
     - serious
     - Rung wiring must be half the leg wiring within 1 ohm, and the
       printed wiring resistances are added to the ladder that the
       linearity bench solves. The sign-off's resistance extraction of the
       array stops with a Magic crash, so the carry bench sees the
       capacitance only.
     - the wiring check of ``make layout``, which fails the build;
       tests/test_ladder_wiring.py; the linearity bench's printed shift of
       the 512 carry (+0.0011 LSB at tt); the carry bench's part is
       pending as a tool fault
   * - R1
     - With mismatch, VS sat at AVDD in 10 of 20 carry-bench samples at tt
       and fell to 0.757 V in one sf_cold sample, and the vs_loop bench
       found no unity-gain crossing in 10 of 36 samples. The loop's input
       error (0.57 mV sigma) was larger than its control window (-0.2 to
       +0.3 mV at tt).
     - serious
     - See CR1. The OTA's pair is 4 x 120/12.5 lvt a side with its body at
       AVDD, its load stacked lvt units, and its input error about 0.25 mV
       sigma.
     - vs_mismatch rows vs_mismatch_floor, vs_mismatch_headroom,
       vs_mismatch_loop_gain and vs_mismatch_stability, 20 samples at
       every corner
   * - R2
     - The signoff target passed over configurations named
       ``signoff/wip_*``.
     - minor
     - The target runs every configuration in ``signoff/`` except the
       limits files, which are included by one.
     - ``make signoff`` in CI
   * - R3
     - benches/ladder.sp and benches/buffer_step.sp were run by nothing.
     - minor
     - The ladder bench runs at every corner with rows for the drivers'
       break-before-make gaps (1 to 5 ns). The buffer step bench was
       removed, because the settling bench steps the whole core.
     - switch_nonoverlap_on and switch_nonoverlap_off at every corner
   * - R4
     - The buffer's open-loop gain was 65.2 dB at ff_hot and 0.1 V out after
       two attempts, against the project's 75 dB.
     - minor
     - Third attempt: a standard-Vt output device of 120 um by 0.35 um,
       whose higher Vsg leaves the PMOS cascode its headroom at ff_hot.
       The worst gain is now 78.2 dB.
     - buffer_gain and buffer_stability at every corner
   * - CR1
     - No device area closes R1. The ratio term needs about ten times the
       resistor area, and the OTA about 150 times its area.
     - serious
     - The replica pair carries four times the current of one whole leg at
       its largest, 90 uA, so each drop is about 7 mV. The string halves
       are 6.6 kOhm of 16,500 um2 each and the divider halves 120 kOhm of
       12,100 um2.
     - the rows of R1; supply_current at tt (277.5 uA)
   * - CR2
     - A larger switch Ron widens the window only by a factor of two and
       moves the 512 carry past -0.11 LSB at sf_cold.
     - serious
     - None needed. The lever was dropped in favour of CR1, and the
       switches keep their width.
     - switch_error at every corner
   * - CR3
     - 85 dB of OTA gain leaves 15 to 17 dB of loop gain where VS sits
       high, and the larger drops raise the loop's crossover toward the
       OTA's second pole.
     - minor
     - A loop-gain row at 20 dB. The Miller capacitor grew from 2 pF,
       which left 36 to 52 degrees at ss_cold, to 10 pF.
     - vs_mismatch_loop_gain and vs_mismatch_stability, 20 samples at
       every corner; vs_loop_stability at every corner
   * - CR4
     - The compensated switch resistance moves the 512 carry by -0.056 LSB
       at sf_cold and +0.03 LSB at ff_hot, and the metal's temperature
       coefficient adds about -0.015 LSB at -40 C.
     - minor
     - The rung metal stays at 3.9 ohm. On the schematic's carry bench it
       gives -0.049 LSB at sf_cold and +0.040 LSB at ff_hot, where 5 ohm
       gave -0.032 and +0.060. The temperature coefficient is in the
       transistor runs, and the model carries it as its own term, with
       tc1 taken from a simulation of res_generic_m1 in every sample.
     - switch_error at every corner on the extracted array; the linearity
       bench's carry_512_metal_tc_lsb (-0.016 LSB at sf_cold, +0.012 LSB at
       ff_hot, model, mismatch off)
   * - P1
     - Drawing the buffer and the replica removes nets and devices that the
       benches use. The buffer loop bench broke its loop into xbuf.fbg and
       altered the strap inside the buffer by name, the linearity bench
       probes FBG, and the replica-loop mismatch bench reads the replica's
       inner nets A and B. Extraction renames devices and merges unlabelled
       nets.
     - serious
     - FBG is a port of the buffer, and the strap sits in dac_core and in
       the benches. The loop bench breaks the loop at FBG with a zero-volt
       source and alters nothing inside a block. Every probed net is
       labelled in its block's top cell, and a bench stops with an error
       when a probe is missing.
     - buffer_loop, linearity and vs_mismatch on the extracted blocks in
       ``make signoff``
   * - P2
     - VS does not hold through a long power-down. The eleven ground-switch
       gate pull-downs leak 0.1 to 0.16 uA from VS at ff_hot, and clamping
       the amplifier's first stage steps VS down through the Miller
       capacitor, so after seconds VS is at 0 V.
     - minor
     - Wake-up is also run with VS starting at 0 V, and from a settled run
       at code 86, where the ground switches carry the most.
     - wakeup_512, wakeup_86 and wakeup_vs_zero at every corner
   * - P3
     - The power-down current is set by the switch drivers' off leakage,
       not by the clamps, and the sequencer's leakage is not simulated in
       d_cosim.
     - minor
     - The row runs at every corner, and the datasheet quotes the
       sequencer's leakage from the flow's power report beside it.
     - powerdown_current at every corner; leakage_na of the flow bench
   * - P4
     - During an AVDD ramp with EN low, VOUT depends on which clamp turns on
       first. Once the output-device gate clamp conducts, the Miller
       capacitor injects about 0.5 uA into VOUT, 40 to 47 mV across the
       feedback network alone.
     - minor
     - An nfet_01v8_lvt pull-down on VOUT driven by the buffer's own
       inverted enable, on before the clamp, and a clamp of at least a
       tenth of the output device's W/L.
     - powerup_vout at every corner, fs_cold included
   * - R5
     - signoff's resistance extraction of the ladder array stops with Magic
       exiting -11. The "Cell flat boundary was redefined" lines before it
       are warnings.
     - minor
     - The array is extracted with capacitance only. The layout script's
       wiring table, checked within 1 Ohm, and the model's wiring term
       stand in.
     - the 'tool:' row ladder_array-wiring in ``signoff/pending``; the
       wiring table of ``make layout``
   * - R6
     - The DNL stretch row was missed in 4 of 100 sign-off runs and in 7 of
       200 long-sweep samples, worst 0.709 LSB at ff_hot, always at the 512
       carry.
     - minor
     - The MSB leg, the MSB-1 leg and the rung from node 8 to TAP at four
       times the area, two in series and two in parallel of the same
       segment, in the common-centroid centre of the array.
     - dnl_stretch over the 100 runs of ``make signoff``; the 200-sample
       table of ``make sweep-dnl``
   * - M1
     - The array's switches hang on one metal2 VREF rail 2 um wide and
       601 um long (37.6 Ohm), labelled at one end, and on a VSS rail tied
       to its bus only at the dummy columns. Legs see 2 to 36 Ohm of shared
       rail against 7.8 Ohm switches. Added to the schematic ladder, the
       rails moved the 512 carry at tt from +0.023 to +0.107 LSB. No row
       sees them, because the extraction is capacitance only.
     - serious
     - A metal2 piece under each switch, joined by via stacks to metal5
       plates with the pins at their centres, and the shunt's own return
       strap. The array's script prints every path from a pin to a switch
       source (at most 0.351 Ohm), writes no GDS over 0.5 Ohm, and writes
       the plates as networks, which the model solves with the ladder.
     - the rail rows of the wiring table from ``make layout`` and
       ``tests/test_ladder_wiring.py`` (a pin at the plate's end fails);
       dnl, inl, dnl_stretch and dnl_systematic of the linearity bench,
       which prints the rails' shift of the 512 carry, DNL and INL; the
       200-sample table of ``make sweep-dnl``
   * - M2
     - The flow ran only inside its own bench's folder, so ``make layout``
       had no sequencer GDS and no final netlist for a gate-level view, and
       the pattern rule gave the core and the macro no dependency on the
       leaf GDS, so a planted fault in a leaf would have rebuilt the leaf
       while the core that the benches simulate stayed clean.
     - serious
     - ``make layout`` runs the flow into build/flow (the flow bench times
       that database), writes the gate-level view from the flow's final
       netlist and DEF, draws the leaves, then the core from the leaf GDS,
       then the macro from the core and the flow's GDS, each by an
       explicit rule. signoff/dac10.toml lists the core with its layout,
       so every deck that instantiates the macro simulates the core
       extracted as one.
     - the layout faults of signoff/dac10.toml (the misplaced NMOS via
       reached the core and moved switch_error to -0.98 LSB at tt in a
       patched copy); the configurations dac_core and macro; .ci/run in a
       fresh clone
   * - M3
     - CI grew from 27 to 55 minutes, and the macro adds configurations.
       The power-down fault reran a 160 us transient of the whole macro at
       five corners one after another.
     - serious
     - The fault aims at a short bench with EN low from the start, the
       long benches are shorter with their figures unchanged, and dac10
       starts first with the most cores.
     - the CPU-time table of the README; the time of the whole CI run
   * - M4
     - The replica budget protected its VREF strap, which the loop cancels,
       and ignored each finger's wiring to the string and divider
       junctions, which an earlier resistance extraction put at about
       47 Ohm on the PMOS side.
     - serious
     - Each replica finger's path from its stripes to its junction is
       printed and checked by the replica's script within 1 Ohm of the
       ladder finger's (3.2 Ohm PMOS, 2.2 Ohm NMOS). The replica and the VS
       amplifier are redrawn under 120,000 um2 each.
     - the wiring lines of ``layout/vs_replica.tcl``; the rows
       vs_floor_extracted (the loop with the replica extracted with
       resistance, five samples at three corners) and the area rows of
       ``signoff/vs_replica.toml`` and ``signoff/vs_ota.toml``
   * - R7
     - CI took 55 minutes against an aim of 40.
     - minor
     - As M3.
     - the time of the whole CI run
   * - R8
     - With the operating system's own python3 first on PATH and an empty
       HOME, ``make sim-function`` stops with "externally-managed-environment".
     - minor
     - The packages go into a virtual environment under build/venv, from
       which every Python step of the Makefile and every command bench runs.
     - ``make sim-function`` and ``make test`` on a fresh clone with
       /usr/bin/python3 first on PATH and an empty HOME; .ci/run
   * - D1
     - The datasheet put VOUT's peak during a ramp with EN high at 0.3 V,
       and its VS settling times omitted their bias timing.
     - minor
     - Both statements now name what holds.
     - the function plot at tt; the vs_loop bench
