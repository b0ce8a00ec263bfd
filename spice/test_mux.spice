* Test multiplexer, TAP to TEST_OUT

.subckt test_mux TAP TEST_OUT EN AVDD VSS

* enable inverter
* minimum-size pair, it only drives two gates
XMPI ENB EN AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMNI ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* transmission gate
* long L keeps off leakage under 1 nA at 85 C; W sets about 1 kohm on at 0.55 V and 1.62 V
XMNT TEST_OUT EN TAP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 as=1.16 ad=1.16 ps=8.58 pd=8.58
* PMOS helps only near the top of the 0.05 to 0.55 V range
XMPT TEST_OUT ENB TAP AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 as=1.16 ad=1.16 ps=8.58 pd=8.58

.ends test_mux
