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

The macro is drawn whole: 928.3 um by 1073.0 um (0.996 mm2), with the analog
pins on the left and bottom edges and every digital pin on the right edge,
beside the sequencer. Its floorplan, as drawn:

```
 y (um)  x = 0                        603  606                    928
 1073  +------------------------------+  +-------------------+      |
       | ladder_array 601 x 547       |  | vs_replica        |      |
       | VREF and VSS plates face down|  | 210 x 469         |      |
       |                              |  |                   |      |
  526  +------------------------------+  +-------------------+------+
 AVDD->| switch_driver x11, each under|  | vs_ota, turned 90 deg    |
 VREF->| its own switch column        |  | 321 x 337, VS to the     |
 AVSS->|   VS, AVDD, switching AVSS   |  | middle of the driver row |
       |   rails along the row        |  +--------------------------+
  296  +-------------+----+-----------+  | bias 161 x 32            | <--- EN, TRIM[6:0]
       | trim_dac    |mux | buffer    |  |                +-+-------+
       | 323 x 286   |    | 186 x 266 |  |   output       | |dac_logic| <--- CODE[9:0],
       |             |    |           |  |   buffers x11  | |52 x 52  |      TEST_EN, TCLK
    0  +-------------+----+-----------+--+----------------+-+-------+
                      TEST_OUT  VOUT          IBIAS
```

Code lines for the drivers left of TAP run along the bottom edge and up the
left side, and those right of it rise beside the VS amplifier, so that no
code line crosses TAP, FB or the buffer. The ladder's VREF and quiet AVSS
straps run on metal5 from the left-edge pins to the centres of the array's
plates. Two rules of the floorplan are not met and stand in
`signoff/pending`: TEST_OUT leaves the tier over the bottom code lines, with a
quiet metal4 plate between them, and the VS feed crosses the GP and GN lines
of the four right-hand drivers on its way to the row.

![The dac10 macro](doc/figures/dac10_macro.png)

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

Every analog block is drawn in Magic: the ladder array, the replica, the VS
amplifier, the buffer, the trim DAC, the switch driver, the bias mirror and the
test mux. Each passes DRC and LVS in its own configuration, and so do the core
that places them with its straps (dac_core) and the whole macro with the
routed sequencer (macro). Every transistor bench of dac10 simulates the core
extracted as one (capacitance only), marked "extracted" below, with the
sequencer in d_cosim. The macro's own rows simulate the whole macro extracted,
with the sequencer's standard cells as transistors ("extracted macro"). DNL and
INL come from the numpy model with every resistance and switch solved from the
extracted array in each sample, and with the drawn wiring, the array's VREF
and VSS plates and the core's straps to them added as resistor networks. The
figures come from one run of `make signoff` (the CI run, `.ci/run` in a fresh
clone) at commit b7ff809, at the five corners tt, ss_cold, ff_hot, sf_cold and
fs_cold. The run before it, at commit 9d529fb, gave the same value for every
row of dac10 and the blocks, and lost two of the macro's runs to the kernel's
OOM killer (doc/notes/ci-memory-and-starved-benches.md). Worst is the worst corner or sample. The datasheet
lists every row.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| DNL over all codes, 20 seeds | within 0.9 LSB | 0.287 LSB | ff_hot, sample 16 | model, extracted |
| DNL stretch goal (printed) | within 0.5 LSB | 0.287 LSB, met in all 100 runs | ff_hot, sample 16 | model, extracted |
| INL, endpoint fit over 0.1 V to 1.1 V, 20 seeds | within 1.5 LSB | 0.224 LSB | ff_hot, sample 16 | model, extracted |
| Model against the transistors, INL at 17 codes, 5 seeds | within 0.2 LSB | 0.042 LSB | sf_cold, sample 4 | model and extracted |
| Output error at codes 86, 128, 511, 512, 938 from power-up, untrimmed | at most 4 LSB | 0.88 LSB | sf_cold | extracted |
| Switch-resistance error at the 511 to 512 carry | within 0.2 LSB | -0.049 LSB | sf_cold | extracted |
| Offset at code 128 after trim, 10 seeds | within 2 LSB | 0.31 LSB | ss_cold, sample 1 | extracted |
| Settling of a 0.1 V to 1.1 V step to 0.5 LSB | at most 2 us | 0.42 us | tt | extracted |
| Supply current at code 512, load excluded | at most 350 uA | 277.5 uA | tt | extracted |
| Power-down current, EN low, IBIAS excluded | at most 1 uA | 0.029 uA | ff_hot | extracted |
| Power-down current with EN low from the start | at most 1 uA | 0.014 uA | ff_hot | extracted |
| Power-down current of the whole macro, sequencer as transistors | at most 1 uA | 0.236 uA | ss_cold | extracted macro |
| Wake-up after 100 us of power-down, codes 512 and 86, and with VS at 0 V | at most 10 us | 6.53 us | sf_cold | extracted |
| VOUT while AVDD ramps with EN low, 10 pF | at most 50 mV | 11.6 mV | ss_cold | extracted |
| Buffer phase margin into 10 pF and 5 kOhm | at least 45 deg | 60.2 deg | ff_hot | extracted |
| Replica-loop phase margin under mismatch, 20 seeds | at least 45 deg | 68.1 deg | sf_cold, sample 19 | extracted |
| VS rail under mismatch, 20 seeds | 0.75 V to AVDD - 0.1 V | 0.823 V, and 0.593 V below AVDD | sf_cold, fs_cold | extracted |
| VS under mismatch with the replica extracted with resistance, 5 seeds | at least 0.75 V | 0.897 V | ss_cold, sample 2 | extracted (rc) |
| Test-mode carry steps, sequencer in d_cosim, all ten carries | within 0.2 LSB | 0.0014 LSB | tt | extracted |
| Test-mode carry steps, sequencer as transistors, first two carries | within 0.2 LSB | 0.0015 LSB | tt | extracted macro |
| Switch driver break-before-make gaps, in the macro | 1 ns to 5 ns | 1.91 ns to 3.86 ns | ff_hot, sf_cold | extracted |
| Array rail paths, each pin to every switch source | at most 0.5 Ohm | 0.351 Ohm | vss_rail_shunt | layout script |
| VREF pin to every PMOS switch source, core strap and array plate | at most 0.5 Ohm | 0.471 Ohm | | layout script |
| Every NMOS switch source to the AVSS pin, array plate and quiet strap | at most 0.5 Ohm | 0.491 Ohm | | layout script |
| Buffer output to the VOUT pin | at most 0.25 Ohm | 0.075 Ohm | | layout script |
| 511 to 512 step at TAP on the core alone, operating points | within 0.5 LSB | 0.038 LSB | ff_hot | extracted |
| Macro outline | at most 1,000,000 um2 | 996,066 um2 (928.3 um x 1073.0 um) | | layout |
| Replica and VS amplifier area | at most 120,000 um2 each | 98,743 and 108,254 um2 | | layout |
| Drawn blocks, core and macro, DRC and LVS; the macro's LEF and antenna check | no error, a match | clean, match in all ten, LEF passed, no antenna violation | | layout |
| Sequencer slack, slow and fast corners, 5 % derate | not negative | setup 2397 ns, hold 0.125 ns | fast | routed |
| Planted faults (five in dac10, one layout fault in each of ladder_array, vs_replica, buffer and trim_dac) | each caught | 9 of 9 caught | | |

The macro's power-down current at ss_cold comes from 13 hold-repair delay
cells of the sequencer, whose 0.42 um by 0.5 um pfet_01v8_hvt falls in a model
bin that ngspice's own BSIM4 check rejects at the ss corner
(doc/notes/macro-powerdown-hvt-model.md). With the replica loop's bias
current applied from 5 us to 15 us into a 10 us supply ramp, VS settles within
10 mV of its operating point 52 us after the ramp starts at tt and 102 us at
ff_hot, the slowest corner (vs_loop bench). With IBIAS present while AVDD
rises, VS settles later.

The array's wiring table, printed by `make layout`, lists every leg and rung
path, every path from the VREF or VSS pin to a switch source, and the NMOS
drain straps, and the core's script prints every strap between the blocks.
The transistor benches cannot see these resistances, since the extraction is
capacitance only, so the linearity bench adds them in the model. At tt they
move the 512 carry by +0.0003 LSB in all. The rails with the core's straps
move it by -0.0037 LSB and the INL by at most 0.0098 LSB, of which the straps
alone -0.0024 LSB and 0.0075 LSB. The 200-sample sweep at ff_hot with the
rails in the model (`make sweep-dnl`, commit d7c47fb, before the straps)
gave a worst DNL of 0.294 LSB and no sample over 0.5 LSB. The shortest bench
of each block was also run at six crossings of the ranges outside CI with the
earlier schematic blocks, and every row held there (`doc/crossings.md`).

The offsets before trim and the buffer's offset sigma move from run to run of
the design (1.15 mV, then 1.45 mV, now 1.42 mV, against 2.3 mV). The likely
cause is the order of the mismatch draws, which changes when blocks are
extracted with other device names, now once more with the core extracted as
one, as doc/notes/agreement-mismatch-draw-order.md describes. This was not
checked sample by sample. Every row is still met.

The function bench at typical gives the plot below.

![VOUT of the function bench at tt](doc/figures/function_tt.png)

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the pins, operating
conditions, electrical characteristics and the production test procedure.

![Layout of the ladder array](doc/figures/ladder_array_layout.png)

![The drawn analog blocks](doc/figures/drawn_blocks.png)

## Getting started

You need the machine's `signoff` command, ngspice 45 with XSPICE and d_cosim,
Icarus Verilog 13, Magic 8.3 with the kit's set-up, the SKY130 PDK under
`$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME`, and any Python 3 that
can make a virtual environment (on Debian, python3-venv). `signoff` is the
project's sign-off: it runs every bench at every corner and holds each figure
to the specification. Only a run whose last line reads `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failure stands in
`signoff/pending`.

On a fresh clone, run the typical function bench and plot VOUT against code
into `doc/figures/function_tt.png`, then run the tests:

    make sim-function
    make test

Each target installs the Python packages from `requirements.txt` into a
virtual environment under `build/venv`, made with the first `python3` on your
PATH, compiles the sequencer for d_cosim and draws every layout under `layout/`
first, so nothing has to be set up by hand. `make all` does only those three
steps. Every Python step of the Makefile runs from that environment, and so do
the command benches that `signoff` starts from `make`.

Run the typical benches behind the datasheet's figures and redraw them into
`doc/figures/`:

    make figures

Fill the datasheet's electrical characteristics from a sign-off run's values:

    configs="dac10 macro dac_core ladder_array vs_replica vs_ota buffer trim_dac switch_driver bias test_mux"
    build/venv/bin/python scripts/datasheet_table.py $(for c in $configs; do echo build/signoff/$c/spec/values.csv; done) $(for c in $configs; do echo --config signoff/$c.toml; done) --command "make signoff" --commit $(git rev-parse --short HEAD)

Draw every block under `layout/` and print the ladder array's wiring table,
with its rail paths, and the other blocks' wiring checks (the GDS files and the
tables `ladder_wiring.csv` and `ladder_rails.csv` go to `build/layout/`):

    make layout

Run the whole sign-off, as CI does (see Sign-off below):

    make signoff

While you work on one block, run one bench at one corner from the project's
environment, for example:

    . build/venv/bin/activate
    signoff sim signoff/dac10.toml carry --corner ss_cold

The environment matters for the linearity and agreement benches, which are
Python commands that need numpy and scipy.

Run the long sweeps outside CI, 200 mismatch samples of the model at ff_hot
and the transistor core at every code at tt (about two hours), into the tables
under `doc/sweeps/`:

    make sweep-dnl
    make sweep-codes

Run the shortest bench of each block at the crossings of the supply,
temperature and process ranges, outside CI. The tables go to
`doc/crossings.md`:

    make crossings

## Sign-off

`make signoff` runs `signoff run` on every configuration in `signoff/` side by
side: dac10 first with the whole machine, the core and the macro on two cores
each, and the other configurations at a lower priority on the cores that dac10
leaves idle. It prints each configuration's output whole, then its wall and
CPU seconds, and fails at the end when any configuration failed. On 8 cores
the CI run at commit b7ff809 took 2189 s from start to end. Before the whole
core was extracted as one, the run at 6bb4ed6 took 1990 s.

| Configuration | Kind | Wall seconds | CPU seconds |
|---|---|---|---|
| dac10 | models, every locked row | 1986 | 13015 |
| macro | analog | 1949 | 570 |
| trim_dac | analog | 1884 | 811 |
| dac_core | analog | 1687 | 368 |
| ladder_array | analog | 1028 | 219 |
| vs_ota | analog | 191 | 57 |
| buffer | analog | 106 | 38 |
| vs_replica | analog | 29 | 24 |
| switch_driver | analog | 24 | 18 |
| bias | analog | 17 | 11 |
| test_mux | analog | 15 | 7 |

The drawn blocks' wall times are long against their CPU time because they wait
for cores behind dac10. The core extracted as one makes each transient bench
of dac10 about 30 % slower than the leaf extractions did (163 s against 213 s
for the function bench at tt). The CPU time of each bench is in doc/notes/ci-time.md.

## Files

| Path | Contents |
|---|---|
| spice/ | One subcircuit a file, with dac_core and dac10 above the leaf blocks |
| layout/ | Magic Tcl scripts, one a drawn block, and their shared drawing, routing and wiring helpers under layout/lib |
| model/ | Error-and-noise model: the ladder's nodal equations, the buffer and trim, the rung metal over temperature, output noise, DNL and INL |
| rtl/ | The sequencer and its d_cosim wrapper |
| benches/ | ngspice testbenches, one a figure group |
| tb/ | Icarus testbenches of the sequencer |
| flow/ | Stock OpenROAD flow settings for the sequencer |
| signoff/ | Sign-off configurations, locked limits, open items |
| crossings/ | Configuration of the crossing runs, outside sign-off |
| doc/ | Datasheet, design review, design notes, figures, long-sweep tables |
| tests/ | pytest tests and planted faults |
