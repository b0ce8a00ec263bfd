# dac10

dac10 is a 10-bit voltage-output DAC hard macro for SKY130 microcontrollers. An
R-2R ladder of res_high_po resistors is switched between VREF and ground, a
shunt resistor halves its output, and a two-stage Miller buffer with a gain of 2
drives the pin from 0.1 V to 1.1 V into 10 pF in parallel with 5 kOhm.

The ladder is never trimmed. Its linearity rests on split switch drive: the
ground switch of every leg takes its gate drive from a separate rail VS, and a
replica loop servoes VS until a ground switch has exactly the on-resistance of
a VREF switch. The buffer's offset is trimmed by a 7-bit current DAC, and a
sequencer steps the ladder through its ten carries for the production tester.

```
 CODE[9:0] --+
 TEST_EN ----+ dac_logic -- code_sel[9:0] --> switch_driver x11 --> ladder_array -- TAP --> buffer x2 --> VOUT
 TCLK -------+     | mux_en                  AVDD rail | VS rail       |             |  ^      10 pF || 5 kOhm
                   v                                    |               |   trim_dac -+--+ (TAP and FB)
               test_mux <------------------------------------------ TAP +      ^ TRIM[6:0]
                   +--> TEST_OUT              vs_replica --> vs_ota --> VS (cap_mim_m3_1)
 IBIAS --> bias --> buffer, vs_ota, trim_dac                    VREF -- ladder, replica
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| CODE[9:0] | in | AVDD CMOS | Output code, VOUT = VREF x code / 1024 |
| TRIM[6:0] | in | AVDD CMOS | Offset trim, offset binary, 64 is zero, about 0.3 LSB a step |
| TEST_EN | in | AVDD CMOS | High runs the carry sequence, connects TAP to TEST_OUT and switches the trim currents off |
| TCLK | in | AVDD CMOS | 250 kHz tester clock, used only in test mode |
| EN | in | AVDD CMOS | High runs the macro. Low powers it down whatever TEST_EN does, so a reset value of 0 keeps it off |
| IBIAS | in | 5 uA into the pin | Bias current from AVDD |
| VREF | in | 1.2 V | Reference, low impedance |
| AVDD, AVSS | supply | 1.62 V to 1.98 V | The only supply, also for the logic |
| VOUT | out | 0.1 V to 1.1 V | Buffered output |
| TEST_OUT | out | 0.05 V to 0.55 V | Ladder tap in test mode |

## Results

The ladder array, the replica, the VS amplifier, the buffer and the trim DAC
are drawn in Magic, and each passes DRC and LVS in its own configuration. Every
transistor bench of the macro simulates them as extracted (capacitance only),
with the bias mirror, switch drivers and test mux as schematics, marked
"extracted" below. DNL and INL come from the numpy model with every resistance
and switch solved from the extracted array in each sample. All figures come
from one run of `make signoff` (the CI run, `.ci/run` in a fresh clone) at
commit b25dabe, at the five corners tt, ss_cold, ff_hot, sf_cold and fs_cold.
Worst is the worst corner or sample. The datasheet lists every row.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| DNL over all codes, 20 seeds | within 0.9 LSB | 0.273 LSB | sf_cold, sample 1 | model, extracted |
| DNL stretch goal (printed) | within 0.5 LSB | 0.273 LSB, met in all 100 runs | sf_cold, sample 1 | model, extracted |
| INL, endpoint fit over 0.1 V to 1.1 V, 20 seeds | within 1.5 LSB | 0.178 LSB | sf_cold, sample 1 | model, extracted |
| Model against the transistors, INL at 17 codes, 5 seeds | within 0.2 LSB | 0.030 LSB | sf_cold, sample 1 | model and extracted |
| Output error at codes 86, 128, 511, 512, 938 from power-up, untrimmed | at most 4 LSB | 0.88 LSB | sf_cold | extracted |
| Switch-resistance error at the 511 to 512 carry | within 0.2 LSB | -0.049 LSB | sf_cold | extracted |
| Offset at code 128 after trim, 10 seeds | within 2 LSB | -0.43 LSB | sf_cold, sample 3 | extracted |
| Settling of a 0.1 V to 1.1 V step to 0.5 LSB | at most 2 us | 0.42 us | tt | extracted |
| Supply current at code 512, load excluded | at most 350 uA | 277.5 uA | tt | extracted |
| Power-down current, EN low, IBIAS excluded | at most 1 uA | 0.029 uA | ff_hot | extracted |
| Sequencer leakage from the flow's power report (quoted, not in the row above) | none | 672 nA | ff_100C_1v95 | routed |
| Wake-up after 100 us of power-down, codes 512 and 86, and with VS at 0 V | at most 10 us | 6.40 us | sf_cold | extracted |
| VOUT while AVDD ramps with EN low, 10 pF | at most 50 mV | 11.5 mV | ss_cold | extracted |
| Buffer phase margin into 10 pF and 5 kOhm | at least 45 deg | 60.2 deg | ff_hot | extracted |
| Replica-loop phase margin under mismatch, 20 seeds | at least 45 deg | 69.7 deg | sf_cold, sample 8 | extracted |
| VS rail under mismatch, 20 seeds | 0.75 V to AVDD - 0.1 V | 0.822 V, and 0.597 V below AVDD | sf_cold, fs_cold | extracted |
| Switch driver break-before-make gaps | 1 ns to 5 ns | 1.98 ns to 3.76 ns | ff_hot, sf_cold | extracted |
| Drawn blocks, DRC and LVS | no error, a match | clean, match in all five | | layout |
| Sequencer slack, slow and fast corners, 5 % derate | not negative | setup 2397 ns, hold 0.10 ns | fast | routed |
| Planted faults (five in dac10, one layout fault in each of ladder_array, vs_replica, buffer and trim_dac) | each caught | 9 of 9 caught | | |

The sequencer runs in d_cosim, which draws no supply current, so its leakage
of 672 nA at the fast, hot library adds to the power-down current of the
analog part. VS settles within 10 mV of its operating point 51 us after
power-up at tt and 102 us at ff_hot, the slowest corner (vs_loop bench). The
wiring resistances of the drawn array are printed by `make layout`. The
transistor benches cannot see them, since the array is extracted with
capacitance only, and the linearity bench adds them in the model, where they
move the 512 carry by +0.0046 LSB at tt. The shortest bench of each block was
also run at six crossings of the ranges outside CI with the earlier schematic
blocks, and every row held there (`doc/crossings.md`).

The function bench at typical gives the plot below.

![VOUT of the function bench at tt](doc/figures/function_tt.png)

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the pins, operating
conditions, electrical characteristics and the production test procedure.

![Layout of the ladder array](doc/figures/ladder_array_layout.png)

![The drawn analog blocks](doc/figures/drawn_blocks.png)

## Getting started

You need the machine's `signoff` command, ngspice 45 with XSPICE and d_cosim,
Icarus Verilog 13, Magic 8.3 with the kit's set-up, the SKY130 PDK under
`$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME`, and Python 3 with the
packages in `requirements.txt`. `signoff`
is the project's sign-off: it runs every bench at every corner and holds each
figure to the specification. Only a run whose last line reads `SIGNOFF PASS`
is signed off. `SIGNOFF OPEN` means that every failure stands in
`signoff/pending`.

On a fresh clone, run the typical function bench and plot VOUT against code
into `doc/figures/function_tt.png`, then run the tests:

    make sim-function
    make test

Each target installs the Python packages from `requirements.txt`, compiles the
sequencer for d_cosim and draws every layout under `layout/` first, so nothing
has to be set up by hand. `make all` does only those three steps.

Run the typical benches behind the datasheet's figures and redraw them into
`doc/figures/`:

    make figures

Fill the datasheet's electrical characteristics from a sign-off run's values:

    python3 scripts/datasheet_table.py build/signoff/dac10/spec/values.csv build/signoff/ladder_array/spec/values.csv --config signoff/dac10.toml --config signoff/ladder_array.toml --command "make signoff" --commit $(git rev-parse --short HEAD)

Draw every block under `layout/` and print the ladder array's wiring table
(the GDS files go to `build/layout/`):

    make layout

Run the whole sign-off, as CI does:

    make signoff

While you work on one block, run one bench at one corner, for example
`signoff sim signoff/dac10.toml carry --corner ss_cold`.

Run the long sweeps outside CI, 200 mismatch samples of the model at ff_hot
and the transistor core at every code at tt (about two hours), into the tables
under `doc/sweeps/`:

    make sweep-dnl
    make sweep-codes

Run the shortest bench of each block at the crossings of the supply,
temperature and process ranges, outside CI. The tables go to
`doc/crossings.md`:

    make crossings

## Files

| Path | Contents |
|---|---|
| spice/ | One subcircuit a file, with dac_core and dac10 above the leaf blocks |
| layout/ | Magic Tcl scripts, one a drawn block |
| model/ | Error-and-noise model: the ladder's nodal equations, the buffer and trim, the rung metal over temperature, output noise, DNL and INL |
| rtl/ | The sequencer and its d_cosim wrapper |
| benches/ | ngspice testbenches, one a figure group |
| tb/ | Icarus testbenches of the sequencer |
| flow/ | Stock OpenROAD flow settings for the sequencer |
| signoff/ | Sign-off configurations, locked limits, open items |
| crossings/ | Configuration of the crossing runs, outside sign-off |
| doc/ | Datasheet, design review, design notes, figures, long-sweep tables |
| tests/ | pytest tests and planted faults |
