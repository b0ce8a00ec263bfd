* VS loop amplifier

.subckt vs_ota INP INN OUT IB EN AVDD VSS

* inverted enable
* Long channels keep the off device's leakage in the picoamps at ff_hot.
XP_ENB ENB EN AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XN_ENB ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58

* power-down clamps
* IB to AVDD turns the tail and the second-stage source off. X to VSS turns the
* second-stage NMOS off, so VS floats on its capacitors.
XP_OFF IB EN AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XN_OFF X ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* bias mirror, 2.5 uA units
* Wide units keep the tail's saturation voltage near 0.1 V for the 1.62 V corners.
XP_B IB IB AVDD AVDD sky130_fd_pr__pfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58
XP_T1 P IB AVDD AVDD sky130_fd_pr__pfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58
XP_T2 P IB AVDD AVDD sky130_fd_pr__pfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58

* input pair, 6000 um2 a side, W/L 38
* The lvt pair fits the 0.6 V input level at 1.62 V and -40 C, which the
* standard pfet_01v8 cannot. Its area holds the pair's offset near 0.18 mV.
* The bodies go to AVDD, so the body effect raises Vsg where headroom is ample
* (fast pfet and hot) and keeps 0.3 V of pair Vsd there, while at sf_cold the
* tail still has 0.23 V.
XP_1A X INP P AVDD sky130_fd_pr__pfet_01v8_lvt w=120 l=12.5 as=34.8 ad=34.8 ps=240.58 pd=240.58
XP_1B X INP P AVDD sky130_fd_pr__pfet_01v8_lvt w=120 l=12.5 as=34.8 ad=34.8 ps=240.58 pd=240.58
XP_1C X INP P AVDD sky130_fd_pr__pfet_01v8_lvt w=120 l=12.5 as=34.8 ad=34.8 ps=240.58 pd=240.58
XP_1D X INP P AVDD sky130_fd_pr__pfet_01v8_lvt w=120 l=12.5 as=34.8 ad=34.8 ps=240.58 pd=240.58
XP_2A Y INN P AVDD sky130_fd_pr__pfet_01v8_lvt w=120 l=12.5 as=34.8 ad=34.8 ps=240.58 pd=240.58
XP_2B Y INN P AVDD sky130_fd_pr__pfet_01v8_lvt w=120 l=12.5 as=34.8 ad=34.8 ps=240.58 pd=240.58
XP_2C Y INN P AVDD sky130_fd_pr__pfet_01v8_lvt w=120 l=12.5 as=34.8 ad=34.8 ps=240.58 pd=240.58
XP_2D Y INN P AVDD sky130_fd_pr__pfet_01v8_lvt w=120 l=12.5 as=34.8 ad=34.8 ps=240.58 pd=240.58

* mirror load, four stages of four units a side
* The load is nfet_01v8_lvt at W/L = 0.4, strong enough in inversion that its
* offset counts half at the input, and low enough in Vgs to leave the pair
* 0.3 V of Vsd at every corner. Kit bins end at L = 20 um, so length comes from stacking.
XN_3_00 Y Y N3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58
XN_3_01 Y Y N3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58
XN_3_02 Y Y N3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58
XN_3_03 Y Y N3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58
XN_3_10 N3_1 Y N3_2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58
XN_3_11 N3_1 Y N3_2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58
XN_3_12 N3_1 Y N3_2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58
XN_3_13 N3_1 Y N3_2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58
XN_3_20 N3_2 Y N3_3 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58
XN_3_21 N3_2 Y N3_3 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58
XN_3_22 N3_2 Y N3_3 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58
XN_3_23 N3_2 Y N3_3 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58
XN_3_30 N3_3 Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58
XN_3_31 N3_3 Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58
XN_3_32 N3_3 Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58
XN_3_33 N3_3 Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58
XN_4_00 X Y N4_1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58
XN_4_01 X Y N4_1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58
XN_4_02 X Y N4_1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58
XN_4_03 X Y N4_1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58
XN_4_10 N4_1 Y N4_2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58
XN_4_11 N4_1 Y N4_2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58
XN_4_12 N4_1 Y N4_2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58
XN_4_13 N4_1 Y N4_2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58
XN_4_20 N4_2 Y N4_3 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58
XN_4_21 N4_2 Y N4_3 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58
XN_4_22 N4_2 Y N4_3 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58
XN_4_23 N4_2 Y N4_3 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58
XN_4_30 N4_3 Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58
XN_4_31 N4_3 Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58
XN_4_32 N4_3 Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58
XN_4_33 N4_3 Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58

* second stage, 10 uA
* W/L is four times the load's, so X rests within 10 mV of the load's Vgs.
XN_6A OUT X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=20 as=4.64 ad=4.64 ps=32.58 pd=32.58
XN_6B OUT X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=20 as=4.64 ad=4.64 ps=32.58 pd=32.58
XP_7A OUT IB AVDD AVDD sky130_fd_pr__pfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58
XP_7B OUT IB AVDD AVDD sky130_fd_pr__pfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58
XP_7C OUT IB AVDD AVDD sky130_fd_pr__pfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58
XP_7D OUT IB AVDD AVDD sky130_fd_pr__pfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58

* Miller capacitor, 8 x 1.25 pF
* Crossover stays below 60 kHz at sf_cold, where the replica's feedback is largest.
XC_C0 XC OUT sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC_C1 XC OUT sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC_C2 XC OUT sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC_C3 XC OUT sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC_C4 XC OUT sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC_C5 XC OUT sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC_C6 XC OUT sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC_C7 XC OUT sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* Miller switch, open in power-down
* The capacitor keeps X's run level while X is clamped, so VS does not step
* down at power-down and X starts from its run level at wake-up. Its 400 ohm
* adds to the zero's resistor, far above the loop's crossover.
XN_CC X EN XC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* VS decoupling, 8 x 1.8 pF
XC_L0 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_L1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_L2 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_L3 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_L4 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_L5 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_L6 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_L7 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends vs_ota
