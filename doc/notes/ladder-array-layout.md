# Ladder array layout

The ladder and its switches are drawn by `layout/ladder_array.tcl` in Magic with the kit's device generators. `make layout` runs it and writes `build/layout/ladder_array.gds` and the wiring table `build/layout/ladder_wiring.csv`. The script stops without a GDS when the wiring check fails. The array measures 601 µm by 531 µm.

![Ladder array layout](../figures/ladder_array_layout.png)

The figure is made by `scripts/plot_layout.py build/layout/ladder_array.gds doc/figures/ladder_array_layout.png`.

## Floorplan

Every segment is one res_high_po of 5.73 µm by 86.99 µm, and all 384 sit in one grid of 4 rows by 96 columns at a pitch of 6.21 µm by 92.15 µm. Rows 0 and 3 and columns 0 and 95 are dummies, each shorted by a metal1 strap and tied to VSS. A unit is four segments in a U over two neighbouring columns and both active rows, so every unit covers the same rows and both of its ends sit at the bottom of row 1. The 47 units fill slots 0 to 46, slot s taking columns 2s+1 and 2s+2.

Legs 9 and 8 and rung 9 set the 512 carry, so they are built of quads at four times the area. A quad is four units in neighbouring slots (columns c1 to c8), joined over the bottom heads of row 1 by straps drawn like the top jumpers, over c2 and c3, c4 and c5, and c6 and c7. It forms two strings of two units, from the outer ends c1 and c8 to the centre end c4, in parallel. A quad therefore has the resistance of one unit, 20 kΩ, and four times its area, which halves the body mismatch (0.0206/√(W·L)) and the head mismatch of the path. Each half of legs 9 and 8 is one quad, and rung 9 is one quad.

| Path | Slots | Columns | Switch end | Node end |
|---|---|---|---|---|
| leg T | 0, 1 | 1 to 4 | 4 | 1 (N0) |
| leg 0 | 2, 3 | 5 to 8 | 8 | 5 (N0) |
| leg 1 | 5, 6 | 11 to 14 | 14 | 11 (N1) |
| leg 2 | 8, 9 | 17 to 20 | 20 | 17 (N2) |
| leg 3 | 11, 12 | 23 to 26 | 26 | 23 (N3) |
| leg 9, two quads | 14 to 17 and 30 to 33 | 29 to 36 and 61 to 68 | 32 | 64 (TAP) |
| leg 8, two quads | 18 to 21 and 26 to 29 | 37 to 44 and 53 to 60 | 40 | 56 (N8) |
| leg 7 | 36, 37 | 73 to 76 | 73 | 76 (N7) |
| leg 6 | 39, 40 | 79 to 82 | 79 | 82 (N6) |
| leg 5 | 42, 43 | 85 to 88 | 85 | 88 (N5) |
| leg 4 | 45, 46 | 91 to 94 | 91 | 94 (N4) |

The two quads of a leg meet on a join bus from their outer ends (columns 29, 36, 61 and 68 for leg 9, and 37, 44, 53 and 60 for leg 8).

| Path | Slot | Start column (node) | Metal end column (node) |
|---|---|---|---|
| rung 1 | 4 | 9 (N0) | 10 (N1) |
| rung 2 | 7 | 15 (N1) | 16 (N2) |
| rung 3 | 10 | 21 (N2) | 22 (N3) |
| rung 4 | 13 | 27 (N3) | 28 (N4) |
| rung 9, one quad | 22 to 25 | 45 and 52 (N8) | 48 (TAP) |
| shunt | 34 | 69 (TAP) | 70 (VSS) |
| rung 8 | 35 | 72 (N7) | 71 (N8) |
| rung 7 | 38 | 78 (N6) | 77 (N7) |
| rung 6 | 41 | 84 (N5) | 83 (N6) |
| rung 5 | 44 | 90 (N4) | 89 (N5) |

The quads sit in slots 14 to 33 in the order 9, 8, rung 9, 8, 9, so legs 9 and 8 and rung 9 all have their centroid at column 48.5, and all three span the two active rows. The script stops if the three centroids differ. The array centre is column 47.5, one column away, since 20 quad units and 27 others cannot be centred together. The other legs keep their two units side by side.

Every unit end drops a stub of stacked metal2 to metal4, 5.5 µm wide, over the bottom dummy row into a channel. The channel holds the nine rung metal resistors (res_generic_m1, 0.4 µm by 12.6 µm, 3.9 Ω) under their rungs, rung 9's under its centre end, and six tracks of metal5 buses, one bus for each ladder node and one for each join between the two halves of a leg. A quad's centre end drops one stub, and its other string reaches it through the centre strap. The N4 bus crosses the common-centroid block and is 32 µm wide. The J9 bus is 12 µm wide, the N8, TAP and J8 buses 8 µm, and the others 4 µm. The switch ends run straight on to the switch row below, where each leg has its PMOS over its NMOS, all in the same orientation. A PMOS is drawn as 30 fingers of 30 µm and an NMOS as 20 fingers of 13.5 µm, the same total width and length as the schematic's ten fingers of 90 µm and 27 µm. Each body is tied to its first source stripe in local interconnect. The PMOS sources meet on the VREF rail and the NMOS sources on the VSS rail, and the dummy ring reaches the VSS bus and rail through columns 0 and 65.

Every port (VREF, VSS, TAP, GP0 to GP9, GPT, GN0 to GN9, GNT) and every net that a bench probes (N0 to N8, S0 to S9, ST, R1_M to R9_M) is labelled on metal in the top cell. The array bench probes all 29 of those inner nets and fails if one is missing.

## Wiring

Capacitance-only extraction does not see the wiring, so the script adds up the resistance of every path from the drawn shapes: sheet resistance times squares for each stub, bus piece and unit jumper, and cut resistance over the cut count for each via array. A leg runs from its PMOS drain bar through the unit stubs and the join to its ladder node. A quad counts as its two strings in parallel, each with its outer end, two units and the straps it passes, in series with the centre end. The join bus of a quad leg carries half the current between the two ends on each side. A rung runs from the lower node through its unit to the metal resistor and on to the upper node, without the metal resistor itself. A ladder node is taken at its leg's end, so each bus piece toward a rung counts in that rung. The check requires each rung to be within 1 Ω of half its leg, and every leg within 1 Ω of the others. This is the table that `make layout` printed, in ohms.

| Path | Ohms | Path | Ohms |
|---|---|---|---|
| leg0 | 3.426 | rung1 | 1.813 |
| leg1 | 3.305 | rung2 | 1.813 |
| leg2 | 3.426 | rung3 | 1.813 |
| leg3 | 3.305 | rung4 | 2.133 |
| leg4 | 3.419 | rung5 | 1.649 |
| leg5 | 3.646 | rung6 | 1.984 |
| leg6 | 3.596 | rung7 | 1.984 |
| leg7 | 3.646 | rung8 | 2.280 |
| leg8 | 3.554 | rung9 | 2.122 |
| leg9 | 3.686 | shunt | 2.051 |
| legT | 3.606 | | |

Each rung lies between 0.17 Ω below and 0.50 Ω above half its leg (rung 8 and rung 4 are the largest, from the N8 and N4 buses), and the legs spread over 0.38 Ω. The script also prints two figures that lie past the switch node and are the same in every leg: the finger straps, estimated at 0.32 Ω in a PMOS and 0.22 Ω in an NMOS, and the strap from the PMOS drain bar down to the NMOS drain bar, 0.29 Ω. They act as switch resistance, and leave the NMOS path about 0.2 Ω above the PMOS path, which the replica loop does not see. At about 0.002 LSB of DNL per ohm of Rn − Rp, that costs under 0.001 LSB.

## Checks

`signoff run signoff/ladder_array.toml -j 2` ended with SIGNOFF PASS and gave `ladder_array.area_um2` = 3.1924e+05 µm². Before the MSB quads the array measured 415 µm by 497 µm.

| Check | Result |
|---|---|
| drc | no violation in the kit's KLayout deck and in Magic's full rules (density and antenna rules not run) |
| lvs | netgen match with the schematic |
| pex | extracted netlist written, capacitance only |
| spec, array_carry | 0.0242 LSB at tt, −0.0065 LSB at ss_cold, 0.0345 LSB at ff_hot (limit ±0.2 LSB) |
| faults, rung_metal_unmarked | caught by lvs |

The array_carry row comes from `benches/ladder_array_carry.sp` on the extracted array alone. It drives the gates statically through 1 kΩ, with GP at 0 V or AVDD and GN at 0 V or a fixed VS of 1.0 V, and gives the 511 to 512 carry step at TAP in LSB of the tap, taken from the endpoints at codes 86 and 938.

With the extracted array in `signoff/dac10.toml`, the whole core was run one bench and one corner at a time with `signoff sim signoff/dac10.toml BENCH --corner CORNER -j 2`, on the array with the MSB quads. The other blocks are schematics.

| Bench | Corner | Figure, extracted array |
|---|---|---|
| carry | tt | switch_error_lsb = 0.0227 LSB |
| function | tt | error_lsb = 0.638 LSB |

The carry is taken from operating points and the extraction adds only capacitance, so the carry follows the schematic. The wiring in the table above is not in these netlists. The carry at sf_cold and ff_hot and the settling bench were not rerun on the array with the quads.

## Design failures

The failures met while drawing the array are kept in their own notes: the cell placement offset that shorted every switch (Ladder array cell placement), the rung wiring that first missed its check (Ladder array rung wiring), the wiring of the first layout with the MSB quads (Ladder array wiring with the MSB quads), and Magic's exit status after a script error (Ladder array script exit status).
