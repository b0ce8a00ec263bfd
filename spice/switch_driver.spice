* Ladder switch driver

.subckt switch_driver D GP GN AVDD VS VSS

* buffer the code input
* The PMOS devices that are off at code 0 are hvt: a minimum-length pfet_01v8
* leaks about 57 nA/um at ff and 85 C, which would set the power-down current.
XP_IN1 DB D AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XN_IN1 DB D VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XP_IN2 DI DB AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XN_IN2 DI DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* request the NMOS on only once GP is high (NR = NOR of DI and PON)
XP_NR1 NR_X DI AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XP_NR2 NR PON NR_X AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XN_NR1 NR DI VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XN_NR2 NR PON VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XP_NRB NRB NR AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XN_NRB NRB NR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* drive the NMOS gate from the VS rail
* NRB swings to AVDD, above VS, so the rail PMOS is fully off when GN is low.
* The rail PMOS is lvt because a pfet_01v8 passes only 0.2 uA at Vsg = 0.75 V at
* ss_cold. At 40 um it lifts the ten 27 um gates within 10 ns there.
* drawn as four fingers of 10 um
XP_GN GN NRB VS VS sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 as=11.6 ad=11.6 ps=80.58 pd=80.58
XN_GN GN NRB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* delay the PMOS turn-on until GN has fallen
* Two L = 1.3 um stages give, with the drawn wiring, 1.9 ns of non-overlap at
* ff_hot and 3.7 ns at ss_cold. Their nets carry about 8 fF of wiring, as much
* as the next gate, so the delay is set on the extracted cell.
XP_DL1 NO1 NRB AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=1.3 as=0.244 ad=0.244 ps=3.38 pd=3.38
XN_DL1 NO1 NRB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 as=0.122 ad=0.122 ps=1.68 pd=1.68
XP_DL2 NOFF NO1 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=1.3 as=0.244 ad=0.244 ps=3.38 pd=3.38
XN_DL2 NOFF NO1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 as=0.122 ad=0.122 ps=1.68 pd=1.68

* pull GP low only with DI high and the NMOS off (PX = NAND of DI and NOFF)
XP_PX1 PX DI AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XP_PX2 PX NOFF AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XN_PX1 PX DI PX_X VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XN_PX2 PX_X NOFF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* drive the PMOS gate from AVDD
* The last stage drives ten 90 um gates, about 2 pF.
XP_PB PXB PX AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XN_PB PXB PX VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XP_GP GP PXB AVDD AVDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58
XN_GP GP PXB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58

* sense the actual PMOS gate level for the NMOS request
* Three long-channel stages hold the NMOS off for 2.0 ns (ff_hot) to 4.3 ns
* (sf_cold, VS at 0.75 V) after GP rises, with the drawn wiring.
XP_PS1 PS1 GP AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 as=0.244 ad=0.244 ps=3.38 pd=3.38
XN_PS1 PS1 GP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 as=0.122 ad=0.122 ps=1.68 pd=1.68
XP_PS2 PS2 PS1 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 as=0.244 ad=0.244 ps=3.38 pd=3.38
XN_PS2 PS2 PS1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 as=0.122 ad=0.122 ps=1.68 pd=1.68
XP_PON PON PS2 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=1.2 as=0.244 ad=0.244 ps=3.38 pd=3.38
XN_PON PON PS2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 as=0.122 ad=0.122 ps=1.68 pd=1.68

.ends switch_driver
