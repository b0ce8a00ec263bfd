switch driver break-before-make gaps into one switch

.include spice/switch_driver.spice

* supplies, the gate rail through the replica loop's output resistance
VDD avdd 0 {vdd}
VREFS vref 0 {vref}
VVS vs_src 0 {vs_rail}
RVS vs_src vs 50
CVS vs 0 20p

* code bit from a logic output, rising at 20 ns and falling at 120 ns
VD d_src 0 dc 0 pwl(0 0 20n 0 21n {vdd} 120n {vdd} 121n 0)
RD d_src d 1k

XDRV d gp gn avdd vs 0 switch_driver

* one ladder switch, ten fingers each side, into its leg
XP0 s gp vref vref sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP1 s gp vref vref sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP2 s gp vref vref sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP3 s gp vref vref sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP4 s gp vref vref sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP5 s gp vref vref sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP6 s gp vref vref sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP7 s gp vref vref sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP8 s gp vref vref sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XP9 s gp vref vref sky130_fd_pr__pfet_01v8 w=90 l=0.15 as=26.1 ad=26.1 ps=180.58 pd=180.58
XN0 s gn 0 0 sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN1 s gn 0 0 sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN2 s gn 0 0 sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN3 s gn 0 0 sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN4 s gn 0 0 sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN5 s gn 0 0 sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN6 s gn 0 0 sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN7 s gn 0 0 sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN8 s gn 0 0 sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58
XN9 s gn 0 0 sky130_fd_pr__nfet_01v8 w=27 l=0.15 as=7.83 ad=7.83 ps=54.58 pd=54.58

* leg of eight 5 kohm segments to the rest of the ladder near mid-scale
XR0 s l1 0 sky130_fd_pr__res_high_po w=5.73 l=86.99
XR1 l1 l2 0 sky130_fd_pr__res_high_po w=5.73 l=86.99
XR2 l2 l3 0 sky130_fd_pr__res_high_po w=5.73 l=86.99
XR3 l3 l4 0 sky130_fd_pr__res_high_po w=5.73 l=86.99
XR4 l4 l5 0 sky130_fd_pr__res_high_po w=5.73 l=86.99
XR5 l5 l6 0 sky130_fd_pr__res_high_po w=5.73 l=86.99
XR6 l6 l7 0 sky130_fd_pr__res_high_po w=5.73 l=86.99
XR7 l7 mid 0 sky130_fd_pr__res_high_po w=5.73 l=86.99
VMID mid 0 0.6

.control
set num_threads=1
save gp gn vref
tran 0.05n 200n
let vthp = v(vref)[0] - 0.35
meas tran t_gn_off when v(gn)=0.35 fall=1
meas tran t_gp_on when v(gp)=vthp fall=1
meas tran t_gp_off when v(gp)=vthp rise=1
meas tran t_gn_on when v(gn)=0.35 rise=1
* report each gap only when both of its crossings were found
if t_gn_off > 0
  if t_gp_on > t_gn_off
    let on_ns = (t_gp_on - t_gn_off)/1e-9
    echo "gap on, GN falling to GP falling: $&on_ns ns"
    echo "gap_ns = $&on_ns"
  end
end
if t_gp_off > 0
  if t_gn_on > t_gp_off
    let off_ns = (t_gn_on - t_gp_off)/1e-9
    echo "gap off, GP rising to GN rising: $&off_ns ns"
    echo "gap_ns = $&off_ns"
  end
end
.endc
.end
