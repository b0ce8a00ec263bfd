* VS loop amplifier

.subckt vs_ota INP INN OUT IB AVDD VSS

* bias mirror, 2.5 uA units
* Wide units keep the tail's saturation voltage near 0.1 V for the 1.62 V corners.
XP_B IB IB AVDD AVDD sky130_fd_pr__pfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58
XP_T1 P IB AVDD AVDD sky130_fd_pr__pfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58
XP_T2 P IB AVDD AVDD sky130_fd_pr__pfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58

* input pair, 1000 um2 each for a 0.3 mV offset budget
* The lvt pair fits the 0.6 V input level at 1.62 V and -40 C, which the
* standard pfet_01v8 (Vsg about 1.2 V there) cannot. Bodies go to the common
* source to keep Vsg low.
XP_1 X INP P P sky130_fd_pr__pfet_01v8_lvt w=100 l=10 as=29 ad=29 ps=200.58 pd=200.58
XP_2 Y INN P P sky130_fd_pr__pfet_01v8_lvt w=100 l=10 as=29 ad=29 ps=200.58 pd=200.58

* mirror load, same area as the pair, long channel for gain
XN_3 Y Y VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=20 as=14.5 ad=14.5 ps=100.58 pd=100.58
XN_4 X Y VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=20 as=14.5 ad=14.5 ps=100.58 pd=100.58

* second stage, 10 uA
* W/L is four times the load's, so X rests at the load's Vgs.
XN_6 OUT X VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=8 as=23.2 ad=23.2 ps=160.58 pd=160.58
XP_7A OUT IB AVDD AVDD sky130_fd_pr__pfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58
XP_7B OUT IB AVDD AVDD sky130_fd_pr__pfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58
XP_7C OUT IB AVDD AVDD sky130_fd_pr__pfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58
XP_7D OUT IB AVDD AVDD sky130_fd_pr__pfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58

* Miller capacitor, 1 pF
XC_C X OUT sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* VS decoupling, 8 x 1.8 pF
XC_L0 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_L1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_L2 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_L3 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_L4 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_L5 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_L6 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_L7 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* estimated wire loads
CW_OUT OUT VSS 100f
CW_X X VSS 10f

.ends vs_ota
