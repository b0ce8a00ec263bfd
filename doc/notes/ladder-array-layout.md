# Ladder array layout

The ladder and its switches are drawn by `layout/ladder_array.tcl` in Magic with the kit's device generators. `make layout` runs it and writes `build/layout/ladder_array.gds` and the wiring table `build/layout/ladder_wiring.csv`. The script stops without a GDS when the wiring check fails. The array measures 415 µm by 497 µm.

![Ladder array layout](../figures/ladder_array_layout.png)

The figure is made by `scripts/plot_layout.py build/layout/ladder_array.gds doc/figures/ladder_array_layout.png`.

## Floorplan

Every segment is one res_high_po of 5.73 µm by 86.99 µm, and all 264 sit in one grid of 4 rows by 66 columns at a pitch of 6.21 µm by 92.15 µm. Rows 0 and 3 and columns 0 and 65 are dummies, each shorted by a metal1 strap and tied to VSS. A unit is four segments in a U over two neighbouring columns and both active rows, so every unit covers the same rows and both of its ends sit at the bottom of row 1. The 32 units fill slots 0 to 31, slot s taking columns 2s+1 and 2s+2.

| Path | Slots | Columns | Switch end | Node end |
|---|---|---|---|---|
| leg T | 0, 1 | 1 to 4 | 4 | 1 (N0) |
| leg 0 | 2, 3 | 5 to 8 | 8 | 5 (N0) |
| leg 1 | 5, 6 | 11 to 14 | 14 | 11 (N1) |
| leg 2 | 8, 9 | 17 to 20 | 20 | 17 (N2) |
| leg 3 | 11, 12 | 23 to 26 | 26 | 23 (N3) |
| leg 9 | 14 and 17 | 29, 30 and 35, 36 | 29 | 36 (TAP) |
| leg 8 | 15 and 16 | 31, 32 and 33, 34 | 34 | 31 (N8) |
| leg 7 | 21, 22 | 43 to 46 | 43 | 46 (N7) |
| leg 6 | 24, 25 | 49 to 52 | 49 | 52 (N6) |
| leg 5 | 27, 28 | 55 to 58 | 55 | 58 (N5) |
| leg 4 | 30, 31 | 61 to 64 | 61 | 64 (N4) |

| Path | Slot | Start column (node) | Metal end column (node) |
|---|---|---|---|
| rung 1 | 4 | 9 (N0) | 10 (N1) |
| rung 2 | 7 | 15 (N1) | 16 (N2) |
| rung 3 | 10 | 21 (N2) | 22 (N3) |
| rung 4 | 13 | 27 (N3) | 28 (N4) |
| rung 9 | 18 | 38 (N8) | 37 (TAP) |
| shunt | 19 | 39 (TAP) | 40 (VSS) |
| rung 8 | 20 | 42 (N7) | 41 (N8) |
| rung 7 | 23 | 48 (N6) | 47 (N7) |
| rung 6 | 26 | 54 (N5) | 53 (N6) |
| rung 5 | 29 | 60 (N4) | 59 (N5) |

The halves of legs 9 and 8 sit in slots 14 to 17 in the order 9, 8, 8, 9, so both legs have their centroid at column 32.5, the centre of the array, and both span the two active rows. The other legs keep their two units side by side.

Every unit end drops a stub of stacked metal2 to metal4, 5.5 µm wide, over the bottom dummy row into a channel. The channel holds the nine rung metal resistors (res_generic_m1, 0.4 µm by 12.6 µm, 3.9 Ω) under their rungs and five tracks of metal5 buses, one bus for each ladder node and one for each join between the two units of a leg. The N4 bus crosses the common-centroid block and is 16 µm wide. The N8 and TAP buses are 8 µm wide and the others 4 µm. The switch ends run straight on to the switch row below, where each leg has its PMOS over its NMOS, all in the same orientation. A PMOS is drawn as 30 fingers of 30 µm and an NMOS as 20 fingers of 13.5 µm, the same total width and length as the schematic's ten fingers of 90 µm and 27 µm. Each body is tied to its first source stripe in local interconnect. The PMOS sources meet on the VREF rail and the NMOS sources on the VSS rail, and the dummy ring reaches the VSS bus and rail through columns 0 and 65.

Every port (VREF, VSS, TAP, GP0 to GP9, GPT, GN0 to GN9, GNT) and every net that a bench probes (N0 to N8, S0 to S9, ST, R1_M to R9_M) is labelled on metal in the top cell. The array bench probes all 29 of those inner nets and fails if one is missing.

## Wiring

Capacitance-only extraction does not see the wiring, so the script adds up the resistance of every path from the drawn shapes: sheet resistance times squares for each stub, bus piece and unit jumper, and cut resistance over the cut count for each via array. A leg runs from its PMOS drain bar through the unit stubs and the join to its ladder node. A rung runs from the lower node through its unit to the metal resistor and on to the upper node, without the metal resistor itself. A ladder node is taken at its leg's end, so each bus piece toward a rung counts in that rung. The check requires each rung to be within 1 Ω of half its leg, and every leg within 1 Ω of the others. This is the table that `make layout` printed, in ohms.

| Path | Ohms | Path | Ohms |
|---|---|---|---|
| leg0 | 3.190 | rung1 | 1.755 |
| leg1 | 3.126 | rung2 | 1.755 |
| leg2 | 3.190 | rung3 | 1.755 |
| leg3 | 3.126 | rung4 | 2.087 |
| leg4 | 3.161 | rung5 | 1.591 |
| leg5 | 3.294 | rung6 | 1.840 |
| leg6 | 3.274 | rung7 | 1.840 |
| leg7 | 3.294 | rung8 | 1.989 |
| leg8 | 3.354 | rung9 | 1.788 |
| leg9 | 3.458 | shunt | 1.764 |
| legT | 3.370 | | |

Each rung lies between 0.06 Ω below and 0.51 Ω above half its leg (rung 4 is the largest, from the N4 bus), and the legs spread over 0.33 Ω. The script also prints two figures that lie past the switch node and are the same in every leg: the finger straps, estimated at 0.32 Ω in a PMOS and 0.22 Ω in an NMOS, and the strap from the PMOS drain bar down to the NMOS drain bar, 0.29 Ω. They act as switch resistance, and leave the NMOS path about 0.2 Ω above the PMOS path, which the replica loop does not see. At about 0.002 LSB of DNL per ohm of Rn − Rp, that costs under 0.001 LSB.

## Checks

`signoff run signoff/ladder_array.toml -j 2` ended with SIGNOFF PASS.

| Check | Result |
|---|---|
| drc | no violation in the kit's KLayout deck and in Magic's full rules (density and antenna rules not run) |
| lvs | netgen match with the schematic |
| pex | extracted netlist written, capacitance only |
| spec, array_carry | 0.0242 LSB at tt, −0.0065 LSB at ss_cold, 0.0345 LSB at ff_hot (limit ±0.2 LSB) |
| faults, rung_metal_unmarked | caught by lvs |

The array_carry row comes from `benches/ladder_array_carry.sp` on the extracted array alone. It drives the gates statically through 1 kΩ, with GP at 0 V or AVDD and GN at 0 V or a fixed VS of 1.0 V, and gives the 511 to 512 carry step at TAP in LSB of the tap, taken from the endpoints at codes 86 and 938.

With the extracted array in `signoff/dac10.toml`, the whole core was run one bench and one corner at a time with `signoff sim signoff/dac10.toml BENCH --corner CORNER -j 2`. The other blocks are still schematics.

| Bench | Corner | Figure, extracted array |
|---|---|---|
| carry | tt | switch_error_lsb = 0.0243 LSB |
| carry | sf_cold | switch_error_lsb = −0.0490 LSB |
| carry | ff_hot | switch_error_lsb = 0.0397 LSB |
| function | tt | error_lsb = 0.439 LSB |
| settling | ss_cold | 0.422 µs rising, 0.472 µs falling |

The carry at tt is the same as on the schematic (`--schematic`) to four digits, since the extraction adds only capacitance and the carry is taken from operating points. The wiring in the table above is not in these netlists.

## Design failures

The failures met while drawing the array are kept in their own notes: the cell placement offset that shorted every switch (Ladder array cell placement), the rung wiring that first missed its check (Ladder array rung wiring), and Magic's exit status after a script error (Ladder array script exit status).
