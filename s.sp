s
* ff_hot seed 1
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ff.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ff.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ff/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_low__cap_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_low__cap_low__lin.spice
.option seed=1 reltol=1e-4
.temp 85
.param vdd=1.98
.param vref=1.2
* VS loop amplifier

.subckt vs_ota INP INN OUT IB AVDD VSS

* bias mirror, 2.5 uA units
* Wide units keep the tail's saturation voltage near 0.1 V for the 1.62 V corners.
XP_B IB IB AVDD AVDD sky130_fd_pr__pfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58
XP_T1 P IB AVDD AVDD sky130_fd_pr__pfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58
XP_T2 P IB AVDD AVDD sky130_fd_pr__pfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58

* input pair, 6000 um2 a side
* The lvt pair fits the 0.6 V input level at 1.62 V and -40 C, which the
* standard pfet_01v8 cannot. Bodies go to the common source to keep Vsg low.
XP_1A X INP P P sky130_fd_pr__pfet_01v8_lvt w=120 l=12.5 as=34.8 ad=34.8 ps=240.58 pd=240.58
XP_1B X INP P P sky130_fd_pr__pfet_01v8_lvt w=120 l=12.5 as=34.8 ad=34.8 ps=240.58 pd=240.58
XP_1C X INP P P sky130_fd_pr__pfet_01v8_lvt w=120 l=12.5 as=34.8 ad=34.8 ps=240.58 pd=240.58
XP_1D X INP P P sky130_fd_pr__pfet_01v8_lvt w=120 l=12.5 as=34.8 ad=34.8 ps=240.58 pd=240.58
XP_2A Y INN P P sky130_fd_pr__pfet_01v8_lvt w=120 l=12.5 as=34.8 ad=34.8 ps=240.58 pd=240.58
XP_2B Y INN P P sky130_fd_pr__pfet_01v8_lvt w=120 l=12.5 as=34.8 ad=34.8 ps=240.58 pd=240.58
XP_2C Y INN P P sky130_fd_pr__pfet_01v8_lvt w=120 l=12.5 as=34.8 ad=34.8 ps=240.58 pd=240.58
XP_2D Y INN P P sky130_fd_pr__pfet_01v8_lvt w=120 l=12.5 as=34.8 ad=34.8 ps=240.58 pd=240.58

* mirror load, four stages of four units a side
* The load is nfet_01v8_lvt at W/L = 0.4 so that it stays in strong inversion,
* with a third of the pair's gm, while its Vgs leaves the pair 0.35 V of Vsd
* at ff_hot and fs_cold. Kit bins end at L = 20 um, so length comes from stacking.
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
XN_4_00 X YG N4_1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58
XN_4_01 X YG N4_1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58
XN_4_02 X YG N4_1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58
XN_4_03 X YG N4_1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58
XN_4_10 N4_1 YG N4_2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58
XN_4_11 N4_1 YG N4_2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58
XN_4_12 N4_1 YG N4_2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58
XN_4_13 N4_1 YG N4_2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58
XN_4_20 N4_2 YG N4_3 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58
XN_4_21 N4_2 YG N4_3 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58
XN_4_22 N4_2 YG N4_3 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58
XN_4_23 N4_2 YG N4_3 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58
XN_4_30 N4_3 YG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58
XN_4_31 N4_3 YG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58
XN_4_32 N4_3 YG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58
XN_4_33 N4_3 YG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58

VOS YG Y 0.001
* second stage, 10 uA
* W/L is four times the load's, so X rests near the load's Vgs.
XN_6A OUT X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=20 as=4.64 ad=4.64 ps=32.58 pd=32.58
XN_6B OUT X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=20 as=4.64 ad=4.64 ps=32.58 pd=32.58
XP_7A OUT IB AVDD AVDD sky130_fd_pr__pfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58
XP_7B OUT IB AVDD AVDD sky130_fd_pr__pfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58
XP_7C OUT IB AVDD AVDD sky130_fd_pr__pfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58
XP_7D OUT IB AVDD AVDD sky130_fd_pr__pfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58

* Miller capacitor, 10 pF
XC_C X OUT sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7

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
CW_X X VSS 20f

.ends vs_ota

.include /work/wt-vsloop/spice/vs_replica.spice
VDD avdd 0 {vdd}
VREFS vref_src 0 {vref}
RREF vref_src vref 2
IB ib 0 2.5u
XREP vref vs 0 m half vs_replica
XOTA m half vs ib avdd 0 vs_ota
.control
op
print v(m)-v(half)
.endc
.end
