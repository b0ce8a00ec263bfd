* R-2R ladder array

.subckt ladder_array VREF VSS TAP GP0 GP1 GP2 GP3 GP4 GP5 GP6 GP7 GP8 GP9 GPT GN0 GN1 GN2 GN3 GN4 GN5 GN6 GN7 GN8 GN9 GNT

* Resistors are 5.73 um res_high_po, four 5 kohm segments to the 20 kohm unit.
* PMOS fingers of 90 um keep Ron under 2R/2500 at sf_cold, where the pfet is weakest.
* NMOS fingers of 27 um (0.3 of the PMOS width) put VS near 1 V at tt.
* Legs 9 and 8 and the rung from N8 to TAP set the 512 carry. Each of their
* 20 kohm halves is two strings of eight segments in parallel, the same
* resistance at four times the area, which halves its mismatch.

* bit 0 leg
XRL0_0 N0 L0_1 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL0_1 L0_1 L0_2 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL0_2 L0_2 L0_3 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL0_3 L0_3 L0_4 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL0_4 L0_4 L0_5 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL0_5 L0_5 L0_6 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL0_6 L0_6 L0_7 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL0_7 L0_7 S0 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
* switch 0, ten fingers each side
XP0_0 S0 GP0 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP0_1 S0 GP0 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP0_2 S0 GP0 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP0_3 S0 GP0 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP0_4 S0 GP0 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP0_5 S0 GP0 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP0_6 S0 GP0 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP0_7 S0 GP0 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP0_8 S0 GP0 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP0_9 S0 GP0 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XN0_0 S0 GN0 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN0_1 S0 GN0 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN0_2 S0 GN0 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN0_3 S0 GN0 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN0_4 S0 GN0 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN0_5 S0 GN0 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN0_6 S0 GN0 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN0_7 S0 GN0 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN0_8 S0 GN0 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN0_9 S0 GN0 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58

* bit 1 leg
XRL1_0 N1 L1_1 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL1_1 L1_1 L1_2 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL1_2 L1_2 L1_3 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL1_3 L1_3 L1_4 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL1_4 L1_4 L1_5 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL1_5 L1_5 L1_6 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL1_6 L1_6 L1_7 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL1_7 L1_7 S1 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
* switch 1, ten fingers each side
XP1_0 S1 GP1 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP1_1 S1 GP1 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP1_2 S1 GP1 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP1_3 S1 GP1 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP1_4 S1 GP1 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP1_5 S1 GP1 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP1_6 S1 GP1 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP1_7 S1 GP1 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP1_8 S1 GP1 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP1_9 S1 GP1 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XN1_0 S1 GN1 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN1_1 S1 GN1 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN1_2 S1 GN1 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN1_3 S1 GN1 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN1_4 S1 GN1 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN1_5 S1 GN1 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN1_6 S1 GN1 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN1_7 S1 GN1 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN1_8 S1 GN1 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN1_9 S1 GN1 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58

* bit 2 leg
XRL2_0 N2 L2_1 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL2_1 L2_1 L2_2 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL2_2 L2_2 L2_3 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL2_3 L2_3 L2_4 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL2_4 L2_4 L2_5 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL2_5 L2_5 L2_6 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL2_6 L2_6 L2_7 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL2_7 L2_7 S2 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
* switch 2, ten fingers each side
XP2_0 S2 GP2 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP2_1 S2 GP2 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP2_2 S2 GP2 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP2_3 S2 GP2 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP2_4 S2 GP2 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP2_5 S2 GP2 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP2_6 S2 GP2 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP2_7 S2 GP2 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP2_8 S2 GP2 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP2_9 S2 GP2 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XN2_0 S2 GN2 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN2_1 S2 GN2 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN2_2 S2 GN2 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN2_3 S2 GN2 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN2_4 S2 GN2 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN2_5 S2 GN2 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN2_6 S2 GN2 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN2_7 S2 GN2 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN2_8 S2 GN2 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN2_9 S2 GN2 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58

* bit 3 leg
XRL3_0 N3 L3_1 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL3_1 L3_1 L3_2 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL3_2 L3_2 L3_3 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL3_3 L3_3 L3_4 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL3_4 L3_4 L3_5 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL3_5 L3_5 L3_6 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL3_6 L3_6 L3_7 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL3_7 L3_7 S3 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
* switch 3, ten fingers each side
XP3_0 S3 GP3 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP3_1 S3 GP3 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP3_2 S3 GP3 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP3_3 S3 GP3 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP3_4 S3 GP3 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP3_5 S3 GP3 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP3_6 S3 GP3 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP3_7 S3 GP3 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP3_8 S3 GP3 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP3_9 S3 GP3 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XN3_0 S3 GN3 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN3_1 S3 GN3 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN3_2 S3 GN3 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN3_3 S3 GN3 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN3_4 S3 GN3 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN3_5 S3 GN3 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN3_6 S3 GN3 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN3_7 S3 GN3 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN3_8 S3 GN3 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN3_9 S3 GN3 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58

* bit 4 leg
XRL4_0 N4 L4_1 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL4_1 L4_1 L4_2 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL4_2 L4_2 L4_3 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL4_3 L4_3 L4_4 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL4_4 L4_4 L4_5 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL4_5 L4_5 L4_6 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL4_6 L4_6 L4_7 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL4_7 L4_7 S4 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
* switch 4, ten fingers each side
XP4_0 S4 GP4 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP4_1 S4 GP4 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP4_2 S4 GP4 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP4_3 S4 GP4 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP4_4 S4 GP4 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP4_5 S4 GP4 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP4_6 S4 GP4 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP4_7 S4 GP4 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP4_8 S4 GP4 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP4_9 S4 GP4 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XN4_0 S4 GN4 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN4_1 S4 GN4 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN4_2 S4 GN4 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN4_3 S4 GN4 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN4_4 S4 GN4 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN4_5 S4 GN4 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN4_6 S4 GN4 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN4_7 S4 GN4 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN4_8 S4 GN4 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN4_9 S4 GN4 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58

* bit 5 leg
XRL5_0 N5 L5_1 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL5_1 L5_1 L5_2 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL5_2 L5_2 L5_3 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL5_3 L5_3 L5_4 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL5_4 L5_4 L5_5 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL5_5 L5_5 L5_6 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL5_6 L5_6 L5_7 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL5_7 L5_7 S5 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
* switch 5, ten fingers each side
XP5_0 S5 GP5 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP5_1 S5 GP5 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP5_2 S5 GP5 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP5_3 S5 GP5 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP5_4 S5 GP5 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP5_5 S5 GP5 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP5_6 S5 GP5 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP5_7 S5 GP5 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP5_8 S5 GP5 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP5_9 S5 GP5 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XN5_0 S5 GN5 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN5_1 S5 GN5 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN5_2 S5 GN5 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN5_3 S5 GN5 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN5_4 S5 GN5 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN5_5 S5 GN5 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN5_6 S5 GN5 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN5_7 S5 GN5 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN5_8 S5 GN5 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN5_9 S5 GN5 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58

* bit 6 leg
XRL6_0 N6 L6_1 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL6_1 L6_1 L6_2 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL6_2 L6_2 L6_3 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL6_3 L6_3 L6_4 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL6_4 L6_4 L6_5 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL6_5 L6_5 L6_6 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL6_6 L6_6 L6_7 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL6_7 L6_7 S6 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
* switch 6, ten fingers each side
XP6_0 S6 GP6 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP6_1 S6 GP6 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP6_2 S6 GP6 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP6_3 S6 GP6 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP6_4 S6 GP6 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP6_5 S6 GP6 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP6_6 S6 GP6 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP6_7 S6 GP6 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP6_8 S6 GP6 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP6_9 S6 GP6 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XN6_0 S6 GN6 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN6_1 S6 GN6 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN6_2 S6 GN6 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN6_3 S6 GN6 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN6_4 S6 GN6 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN6_5 S6 GN6 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN6_6 S6 GN6 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN6_7 S6 GN6 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN6_8 S6 GN6 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN6_9 S6 GN6 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58

* bit 7 leg
XRL7_0 N7 L7_1 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL7_1 L7_1 L7_2 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL7_2 L7_2 L7_3 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL7_3 L7_3 L7_4 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL7_4 L7_4 L7_5 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL7_5 L7_5 L7_6 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL7_6 L7_6 L7_7 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL7_7 L7_7 S7 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
* switch 7, ten fingers each side
XP7_0 S7 GP7 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP7_1 S7 GP7 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP7_2 S7 GP7 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP7_3 S7 GP7 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP7_4 S7 GP7 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP7_5 S7 GP7 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP7_6 S7 GP7 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP7_7 S7 GP7 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP7_8 S7 GP7 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP7_9 S7 GP7 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XN7_0 S7 GN7 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN7_1 S7 GN7 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN7_2 S7 GN7 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN7_3 S7 GN7 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN7_4 S7 GN7 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN7_5 S7 GN7 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN7_6 S7 GN7 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN7_7 S7 GN7 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN7_8 S7 GN7 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN7_9 S7 GN7 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58

* bit 8 leg, each half two strings of eight in parallel
* node half
XRL8A_0 N8 L8A_1 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL8A_1 L8A_1 L8A_2 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL8A_2 L8A_2 L8A_3 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL8A_3 L8A_3 L8A_4 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL8A_4 L8A_4 L8A_5 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL8A_5 L8A_5 L8A_6 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL8A_6 L8A_6 L8A_7 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL8A_7 L8A_7 J8 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL8B_0 N8 L8B_1 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL8B_1 L8B_1 L8B_2 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL8B_2 L8B_2 L8B_3 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL8B_3 L8B_3 L8B_4 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL8B_4 L8B_4 L8B_5 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL8B_5 L8B_5 L8B_6 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL8B_6 L8B_6 L8B_7 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL8B_7 L8B_7 J8 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
* switch half
XRL8C_0 J8 L8C_1 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL8C_1 L8C_1 L8C_2 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL8C_2 L8C_2 L8C_3 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL8C_3 L8C_3 L8C_4 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL8C_4 L8C_4 L8C_5 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL8C_5 L8C_5 L8C_6 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL8C_6 L8C_6 L8C_7 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL8C_7 L8C_7 S8 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL8D_0 J8 L8D_1 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL8D_1 L8D_1 L8D_2 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL8D_2 L8D_2 L8D_3 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL8D_3 L8D_3 L8D_4 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL8D_4 L8D_4 L8D_5 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL8D_5 L8D_5 L8D_6 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL8D_6 L8D_6 L8D_7 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL8D_7 L8D_7 S8 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
* switch 8, ten fingers each side
XP8_0 S8 GP8 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP8_1 S8 GP8 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP8_2 S8 GP8 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP8_3 S8 GP8 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP8_4 S8 GP8 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP8_5 S8 GP8 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP8_6 S8 GP8 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP8_7 S8 GP8 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP8_8 S8 GP8 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP8_9 S8 GP8 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XN8_0 S8 GN8 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN8_1 S8 GN8 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN8_2 S8 GN8 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN8_3 S8 GN8 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN8_4 S8 GN8 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN8_5 S8 GN8 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN8_6 S8 GN8 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN8_7 S8 GN8 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN8_8 S8 GN8 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN8_9 S8 GN8 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58

* bit 9 leg, each half two strings of eight in parallel
* node half
XRL9A_0 TAP L9A_1 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL9A_1 L9A_1 L9A_2 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL9A_2 L9A_2 L9A_3 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL9A_3 L9A_3 L9A_4 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL9A_4 L9A_4 L9A_5 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL9A_5 L9A_5 L9A_6 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL9A_6 L9A_6 L9A_7 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL9A_7 L9A_7 J9 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL9B_0 TAP L9B_1 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL9B_1 L9B_1 L9B_2 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL9B_2 L9B_2 L9B_3 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL9B_3 L9B_3 L9B_4 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL9B_4 L9B_4 L9B_5 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL9B_5 L9B_5 L9B_6 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL9B_6 L9B_6 L9B_7 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL9B_7 L9B_7 J9 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
* switch half
XRL9C_0 J9 L9C_1 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL9C_1 L9C_1 L9C_2 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL9C_2 L9C_2 L9C_3 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL9C_3 L9C_3 L9C_4 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL9C_4 L9C_4 L9C_5 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL9C_5 L9C_5 L9C_6 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL9C_6 L9C_6 L9C_7 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL9C_7 L9C_7 S9 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL9D_0 J9 L9D_1 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL9D_1 L9D_1 L9D_2 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL9D_2 L9D_2 L9D_3 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL9D_3 L9D_3 L9D_4 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL9D_4 L9D_4 L9D_5 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL9D_5 L9D_5 L9D_6 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL9D_6 L9D_6 L9D_7 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRL9D_7 L9D_7 S9 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
* switch 9, ten fingers each side
XP9_0 S9 GP9 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP9_1 S9 GP9 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP9_2 S9 GP9 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP9_3 S9 GP9 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP9_4 S9 GP9 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP9_5 S9 GP9 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP9_6 S9 GP9 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP9_7 S9 GP9 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP9_8 S9 GP9 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP9_9 S9 GP9 VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XN9_0 S9 GN9 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN9_1 S9 GN9 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN9_2 S9 GN9 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN9_3 S9 GN9 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN9_4 S9 GN9 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN9_5 S9 GN9 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN9_6 S9 GN9 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN9_7 S9 GN9 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN9_8 S9 GN9 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN9_9 S9 GN9 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58

* termination leg, ground switch held on by its driver
XRLT_0 N0 LT_1 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRLT_1 LT_1 LT_2 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRLT_2 LT_2 LT_3 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRLT_3 LT_3 LT_4 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRLT_4 LT_4 LT_5 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRLT_5 LT_5 LT_6 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRLT_6 LT_6 LT_7 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRLT_7 LT_7 ST VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
* switch T, ten fingers each side
XPT_0 ST GPT VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XPT_1 ST GPT VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XPT_2 ST GPT VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XPT_3 ST GPT VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XPT_4 ST GPT VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XPT_5 ST GPT VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XPT_6 ST GPT VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XPT_7 ST GPT VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XPT_8 ST GPT VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XPT_9 ST GPT VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XNT_0 ST GNT VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XNT_1 ST GNT VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XNT_2 ST GNT VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XNT_3 ST GNT VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XNT_4 ST GNT VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XNT_5 ST GNT VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XNT_6 ST GNT VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XNT_7 ST GNT VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XNT_8 ST GNT VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XNT_9 ST GNT VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58

* rung N0 to N1
XRR1_0 N0 R1_1 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRR1_1 R1_1 R1_2 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRR1_2 R1_2 R1_3 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRR1_3 R1_3 R1_M VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
* half the nominal switch resistance (3.9 ohm, 31.5 squares)
RM1 R1_M N1 sky130_fd_pr__res_generic_m1 w=0.4 l=12.6

* rung N1 to N2
XRR2_0 N1 R2_1 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRR2_1 R2_1 R2_2 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRR2_2 R2_2 R2_3 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRR2_3 R2_3 R2_M VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
* half the nominal switch resistance (3.9 ohm, 31.5 squares)
RM2 R2_M N2 sky130_fd_pr__res_generic_m1 w=0.4 l=12.6

* rung N2 to N3
XRR3_0 N2 R3_1 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRR3_1 R3_1 R3_2 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRR3_2 R3_2 R3_3 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRR3_3 R3_3 R3_M VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
* half the nominal switch resistance (3.9 ohm, 31.5 squares)
RM3 R3_M N3 sky130_fd_pr__res_generic_m1 w=0.4 l=12.6

* rung N3 to N4
XRR4_0 N3 R4_1 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRR4_1 R4_1 R4_2 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRR4_2 R4_2 R4_3 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRR4_3 R4_3 R4_M VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
* half the nominal switch resistance (3.9 ohm, 31.5 squares)
RM4 R4_M N4 sky130_fd_pr__res_generic_m1 w=0.4 l=12.6

* rung N4 to N5
XRR5_0 N4 R5_1 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRR5_1 R5_1 R5_2 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRR5_2 R5_2 R5_3 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRR5_3 R5_3 R5_M VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
* half the nominal switch resistance (3.9 ohm, 31.5 squares)
RM5 R5_M N5 sky130_fd_pr__res_generic_m1 w=0.4 l=12.6

* rung N5 to N6
XRR6_0 N5 R6_1 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRR6_1 R6_1 R6_2 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRR6_2 R6_2 R6_3 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRR6_3 R6_3 R6_M VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
* half the nominal switch resistance (3.9 ohm, 31.5 squares)
RM6 R6_M N6 sky130_fd_pr__res_generic_m1 w=0.4 l=12.6

* rung N6 to N7
XRR7_0 N6 R7_1 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRR7_1 R7_1 R7_2 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRR7_2 R7_2 R7_3 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRR7_3 R7_3 R7_M VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
* half the nominal switch resistance (3.9 ohm, 31.5 squares)
RM7 R7_M N7 sky130_fd_pr__res_generic_m1 w=0.4 l=12.6

* rung N7 to N8
XRR8_0 N7 R8_1 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRR8_1 R8_1 R8_2 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRR8_2 R8_2 R8_3 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRR8_3 R8_3 R8_M VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
* half the nominal switch resistance (3.9 ohm, 31.5 squares)
RM8 R8_M N8 sky130_fd_pr__res_generic_m1 w=0.4 l=12.6

* rung N8 to TAP, two strings of eight in parallel
XRR9A_0 N8 R9A_1 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRR9A_1 R9A_1 R9A_2 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRR9A_2 R9A_2 R9A_3 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRR9A_3 R9A_3 R9A_4 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRR9A_4 R9A_4 R9A_5 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRR9A_5 R9A_5 R9A_6 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRR9A_6 R9A_6 R9A_7 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRR9A_7 R9A_7 R9_M VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRR9B_0 N8 R9B_1 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRR9B_1 R9B_1 R9B_2 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRR9B_2 R9B_2 R9B_3 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRR9B_3 R9B_3 R9B_4 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRR9B_4 R9B_4 R9B_5 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRR9B_5 R9B_5 R9B_6 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRR9B_6 R9B_6 R9B_7 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRR9B_7 R9B_7 R9_M VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
* half the nominal switch resistance (3.9 ohm, 31.5 squares)
RM9 R9_M TAP sky130_fd_pr__res_generic_m1 w=0.4 l=12.6

* shunt halves the ladder output
XRSH_0 TAP SH_1 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRSH_1 SH_1 SH_2 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRSH_2 SH_2 SH_3 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRSH_3 SH_3 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=86.99

.ends ladder_array
