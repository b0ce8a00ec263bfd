* Bias current mirror

.subckt bias IBIAS IB_BUF IB_OTA IB_TRIM EN AVDD VSS

* reference diode, 4 units of 1.25 uA
* long units keep the ratio within a few percent over drain voltage
XD1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
XD2 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
XD3 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
XD4 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58

* enable inverter
* minimum-size pair, it only drives two gates
XMPI ENB EN AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMNI ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* gate bus switch and clamp
* The diode stays on its own gate, so the IBIAS source keeps its 5 uA in the
* diode in power-down while the outputs' gate bus NG is held at VSS. The pass
* gate carries no DC current, so the mirror ratios do not move.
XMPN NG EN IBIAS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPP NG ENB IBIAS AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* long L keeps the clamp's own leakage from IBIAS negligible when EN is high
XMCL NG ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* buffer, 5 uA
XB1 IB_BUF NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
XB2 IB_BUF NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
XB3 IB_BUF NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
XB4 IB_BUF NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58

* replica-loop OTA, 2.5 uA
XO1 IB_OTA NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
XO2 IB_OTA NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58

* trim DAC, 1.25 uA
XT1 IB_TRIM NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58

.ends bias
