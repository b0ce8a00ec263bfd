* Bias current mirror

.subckt bias IBIAS IB_BUF IB_OTA IB_TRIM EN AVDD VSS

* reference diode, 4 units of 1.25 uA
* long units keep the ratio within a few percent over drain voltage
XD1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
XD2 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
XD3 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
XD4 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58

* buffer, 5 uA
XB1 IB_BUF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
XB2 IB_BUF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
XB3 IB_BUF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
XB4 IB_BUF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58

* replica-loop OTA, 2.5 uA
XO1 IB_OTA IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
XO2 IB_OTA IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58

* trim DAC, 1.25 uA
XT1 IB_TRIM IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58

.ends bias
