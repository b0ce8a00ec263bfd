* VS replica and half-reference divider

.subckt vs_replica VREF VS VSS M HALF

* replica switch fingers, same devices as one finger of a ladder switch
XP_REP A VSS VREF VREF sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XN_REP B VS VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58

* string of two 10R/3 halves, 9 uA (each half 6700 um2 for matching)
XRSA_0 A SA_1 VSS sky130_fd_pr__res_high_po w=5.73 l=292.97
XRSA_1 SA_1 SA_2 VSS sky130_fd_pr__res_high_po w=5.73 l=292.97
XRSA_2 SA_2 SA_3 VSS sky130_fd_pr__res_high_po w=5.73 l=292.97
XRSA_3 SA_3 M VSS sky130_fd_pr__res_high_po w=5.73 l=292.97
XRSB_0 M SB_1 VSS sky130_fd_pr__res_high_po w=5.73 l=292.97
XRSB_1 SB_1 SB_2 VSS sky130_fd_pr__res_high_po w=5.73 l=292.97
XRSB_2 SB_2 SB_3 VSS sky130_fd_pr__res_high_po w=5.73 l=292.97
XRSB_3 SB_3 B VSS sky130_fd_pr__res_high_po w=5.73 l=292.97

* divider of two 4R halves, 7.5 uA (each half 8060 um2)
XRDA_0 VREF DA_1 VSS sky130_fd_pr__res_high_po w=5.73 l=351.82
XRDA_1 DA_1 DA_2 VSS sky130_fd_pr__res_high_po w=5.73 l=351.82
XRDA_2 DA_2 DA_3 VSS sky130_fd_pr__res_high_po w=5.73 l=351.82
XRDA_3 DA_3 HALF VSS sky130_fd_pr__res_high_po w=5.73 l=351.82
XRDB_0 HALF DB_1 VSS sky130_fd_pr__res_high_po w=5.73 l=351.82
XRDB_1 DB_1 DB_2 VSS sky130_fd_pr__res_high_po w=5.73 l=351.82
XRDB_2 DB_2 DB_3 VSS sky130_fd_pr__res_high_po w=5.73 l=351.82
XRDB_3 DB_3 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=351.82

* estimated wire loads
CW_M M VSS 20f
CW_HALF HALF VSS 20f

.ends vs_replica
