* VS replica and half-reference divider

.subckt vs_replica VREF VS VSS M HALF EN AVDD

* inverted enable
* Long channels keep the off device's leakage in the picoamps at ff_hot.
XP_ENB ENB EN AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XN_ENB ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58

* replica switch fingers, same devices as one finger of a ladder switch
* The PMOS gate rises to AVDD in power-down, which stops the 90 uA from VREF.
XP_REP A ENB VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XN_REP B VS VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58

* string halves of 6.6 kohm, 90 uA
* The pair runs at four times the largest leg current, so each finger drops
* about 7 mV. Each half is five stages of five parallel units (16,500 um2),
* which holds its ratio error times 0.3 V near 0.07 mV.
XRSA_00 A SA_1 VSS sky130_fd_pr__res_high_po w=5.73 l=114.87
XRSA_01 A SA_1 VSS sky130_fd_pr__res_high_po w=5.73 l=114.87
XRSA_02 A SA_1 VSS sky130_fd_pr__res_high_po w=5.73 l=114.87
XRSA_03 A SA_1 VSS sky130_fd_pr__res_high_po w=5.73 l=114.87
XRSA_04 A SA_1 VSS sky130_fd_pr__res_high_po w=5.73 l=114.87
XRSA_10 SA_1 SA_2 VSS sky130_fd_pr__res_high_po w=5.73 l=114.87
XRSA_11 SA_1 SA_2 VSS sky130_fd_pr__res_high_po w=5.73 l=114.87
XRSA_12 SA_1 SA_2 VSS sky130_fd_pr__res_high_po w=5.73 l=114.87
XRSA_13 SA_1 SA_2 VSS sky130_fd_pr__res_high_po w=5.73 l=114.87
XRSA_14 SA_1 SA_2 VSS sky130_fd_pr__res_high_po w=5.73 l=114.87
XRSA_20 SA_2 SA_3 VSS sky130_fd_pr__res_high_po w=5.73 l=114.87
XRSA_21 SA_2 SA_3 VSS sky130_fd_pr__res_high_po w=5.73 l=114.87
XRSA_22 SA_2 SA_3 VSS sky130_fd_pr__res_high_po w=5.73 l=114.87
XRSA_23 SA_2 SA_3 VSS sky130_fd_pr__res_high_po w=5.73 l=114.87
XRSA_24 SA_2 SA_3 VSS sky130_fd_pr__res_high_po w=5.73 l=114.87
XRSA_30 SA_3 SA_4 VSS sky130_fd_pr__res_high_po w=5.73 l=114.87
XRSA_31 SA_3 SA_4 VSS sky130_fd_pr__res_high_po w=5.73 l=114.87
XRSA_32 SA_3 SA_4 VSS sky130_fd_pr__res_high_po w=5.73 l=114.87
XRSA_33 SA_3 SA_4 VSS sky130_fd_pr__res_high_po w=5.73 l=114.87
XRSA_34 SA_3 SA_4 VSS sky130_fd_pr__res_high_po w=5.73 l=114.87
XRSA_40 SA_4 M VSS sky130_fd_pr__res_high_po w=5.73 l=114.87
XRSA_41 SA_4 M VSS sky130_fd_pr__res_high_po w=5.73 l=114.87
XRSA_42 SA_4 M VSS sky130_fd_pr__res_high_po w=5.73 l=114.87
XRSA_43 SA_4 M VSS sky130_fd_pr__res_high_po w=5.73 l=114.87
XRSA_44 SA_4 M VSS sky130_fd_pr__res_high_po w=5.73 l=114.87

XRSB_00 M SB_1 VSS sky130_fd_pr__res_high_po w=5.73 l=114.87
XRSB_01 M SB_1 VSS sky130_fd_pr__res_high_po w=5.73 l=114.87
XRSB_02 M SB_1 VSS sky130_fd_pr__res_high_po w=5.73 l=114.87
XRSB_03 M SB_1 VSS sky130_fd_pr__res_high_po w=5.73 l=114.87
XRSB_04 M SB_1 VSS sky130_fd_pr__res_high_po w=5.73 l=114.87
XRSB_10 SB_1 SB_2 VSS sky130_fd_pr__res_high_po w=5.73 l=114.87
XRSB_11 SB_1 SB_2 VSS sky130_fd_pr__res_high_po w=5.73 l=114.87
XRSB_12 SB_1 SB_2 VSS sky130_fd_pr__res_high_po w=5.73 l=114.87
XRSB_13 SB_1 SB_2 VSS sky130_fd_pr__res_high_po w=5.73 l=114.87
XRSB_14 SB_1 SB_2 VSS sky130_fd_pr__res_high_po w=5.73 l=114.87
XRSB_20 SB_2 SB_3 VSS sky130_fd_pr__res_high_po w=5.73 l=114.87
XRSB_21 SB_2 SB_3 VSS sky130_fd_pr__res_high_po w=5.73 l=114.87
XRSB_22 SB_2 SB_3 VSS sky130_fd_pr__res_high_po w=5.73 l=114.87
XRSB_23 SB_2 SB_3 VSS sky130_fd_pr__res_high_po w=5.73 l=114.87
XRSB_24 SB_2 SB_3 VSS sky130_fd_pr__res_high_po w=5.73 l=114.87
XRSB_30 SB_3 SB_4 VSS sky130_fd_pr__res_high_po w=5.73 l=114.87
XRSB_31 SB_3 SB_4 VSS sky130_fd_pr__res_high_po w=5.73 l=114.87
XRSB_32 SB_3 SB_4 VSS sky130_fd_pr__res_high_po w=5.73 l=114.87
XRSB_33 SB_3 SB_4 VSS sky130_fd_pr__res_high_po w=5.73 l=114.87
XRSB_34 SB_3 SB_4 VSS sky130_fd_pr__res_high_po w=5.73 l=114.87
XRSB_40 SB_4 B VSS sky130_fd_pr__res_high_po w=5.73 l=114.87
XRSB_41 SB_4 B VSS sky130_fd_pr__res_high_po w=5.73 l=114.87
XRSB_42 SB_4 B VSS sky130_fd_pr__res_high_po w=5.73 l=114.87
XRSB_43 SB_4 B VSS sky130_fd_pr__res_high_po w=5.73 l=114.87
XRSB_44 SB_4 B VSS sky130_fd_pr__res_high_po w=5.73 l=114.87

* divider halves of 120 kohm, 5 uA
* Six 20 kohm segments a half (12,100 um2) keep the ratio error near 0.08 mV.
XRDA_0 VREF DA_1 VSS sky130_fd_pr__res_high_po w=5.73 l=351.82
XRDA_1 DA_1 DA_2 VSS sky130_fd_pr__res_high_po w=5.73 l=351.82
XRDA_2 DA_2 DA_3 VSS sky130_fd_pr__res_high_po w=5.73 l=351.82
XRDA_3 DA_3 DA_4 VSS sky130_fd_pr__res_high_po w=5.73 l=351.82
XRDA_4 DA_4 DA_5 VSS sky130_fd_pr__res_high_po w=5.73 l=351.82
XRDA_5 DA_5 DA_6 VSS sky130_fd_pr__res_high_po w=5.73 l=351.82

* divider switches, one beside HALF in series with each half
* Both sit at VREF/2 with the same current, so their on-resistances cancel in
* the ratio. 300 ohm each, and a 3 ohm mismatch moves HALF by under 10 uV.
XN_DA DA_6 EN HALF VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
XN_DB HALF EN DB_0 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58

XRDB_0 DB_0 DB_1 VSS sky130_fd_pr__res_high_po w=5.73 l=351.82
XRDB_1 DB_1 DB_2 VSS sky130_fd_pr__res_high_po w=5.73 l=351.82
XRDB_2 DB_2 DB_3 VSS sky130_fd_pr__res_high_po w=5.73 l=351.82
XRDB_3 DB_3 DB_4 VSS sky130_fd_pr__res_high_po w=5.73 l=351.82
XRDB_4 DB_4 DB_5 VSS sky130_fd_pr__res_high_po w=5.73 l=351.82
XRDB_5 DB_5 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=351.82

.ends vs_replica
