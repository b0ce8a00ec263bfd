Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and
worked only from the specification, the architecture and the locked limits.
They worked concrete cases by hand and with small numerical models, without
circuit simulation. A second reading of the plan later added cases S1 and S2.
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
     - switch_error at every corner (schematic now, extracted array
       pending); wiring table pending with the layout
   * - DR6
     - A small lvt OTA pair (2.4 mV sigma, 54 ohm of switch mismatch) can
       drive VS near 0.57 V, where the VS-rail inverters stop at -40 C, and
       39 % of seeds find no balance point.
     - serious
     - Input error sigma at most 0.35 mV from a pfet_01v8 pair of about
       1000 um2, an equal NMOS load, and string and divider resistors of at
       least 3000 um2. VS may rest at AVDD.
     - vs_loop VS figure held to 0.75 V .. AVDD at every corner; the VS loop
       in every linearity seed (pending)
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
       1.62 V and 85 C outside CI (pending)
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
     - dnl row, 20 seeds at every corner (pending, with the model)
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
       printed wiring resistances are added to the extracted ladder netlist
       used by the carry and linearity benches.
     - pending, with the layout
