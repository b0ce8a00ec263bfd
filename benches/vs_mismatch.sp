VS replica loop under mismatch, operating point and loop gain

.include spice/ladder_array.spice
.include spice/switch_driver.spice
.include spice/vs_replica.spice
.include spice/vs_ota.spice
.include spice/bias.spice

* supplies
VDD avdd 0 {vdd}
VREFS vref_src 0 {vref}
RREF vref_src vref 2

* bias current into the mirror, other branches into AVDD
IBIAS avdd ibias 5u
XBIAS ibias avdd ib avdd avdd avdd 0 bias

* replica loop, broken between the amplifier output and the VS net
XREP vref vs 0 m half avdd avdd vs_replica
XOTA m half vso ib avdd avdd 0 vs_ota
VI vs vso dc 0 ac 1
II 0 vs dc 0 ac 0

* code 512 on the eleven drivers and the ladder
RD9 avdd d9 1k
RD8 0 d8 1k
RD7 0 d7 1k
RD6 0 d6 1k
RD5 0 d5 1k
RD4 0 d4 1k
RD3 0 d3 1k
RD2 0 d2 1k
RD1 0 d1 1k
RD0 0 d0 1k
XDRV0 d0 gp0 gn0 avdd vs 0 switch_driver
XDRV1 d1 gp1 gn1 avdd vs 0 switch_driver
XDRV2 d2 gp2 gn2 avdd vs 0 switch_driver
XDRV3 d3 gp3 gn3 avdd vs 0 switch_driver
XDRV4 d4 gp4 gn4 avdd vs 0 switch_driver
XDRV5 d5 gp5 gn5 avdd vs 0 switch_driver
XDRV6 d6 gp6 gn6 avdd vs 0 switch_driver
XDRV7 d7 gp7 gn7 avdd vs 0 switch_driver
XDRV8 d8 gp8 gn8 avdd vs 0 switch_driver
XDRV9 d9 gp9 gn9 avdd vs 0 switch_driver
XDRVT 0 gpt gnt avdd vs 0 switch_driver
XLAD vref 0 tap gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gpt
+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gnt ladder_array

* estimated wire load of the VS rail
CW_VS vs 0 200f

* copy of one replica string half, held at 1 V to read its resistance
* Keep its units equal to the replica's string units. It has its own source,
* so it draws nothing from VREF.
VHALF copy_top 0 1
XRC_00 copy_top copy_1 0 sky130_fd_pr__res_high_po w=5.73 l=114.87
XRC_01 copy_top copy_1 0 sky130_fd_pr__res_high_po w=5.73 l=114.87
XRC_02 copy_top copy_1 0 sky130_fd_pr__res_high_po w=5.73 l=114.87
XRC_03 copy_top copy_1 0 sky130_fd_pr__res_high_po w=5.73 l=114.87
XRC_04 copy_top copy_1 0 sky130_fd_pr__res_high_po w=5.73 l=114.87
XRC_10 copy_1 copy_2 0 sky130_fd_pr__res_high_po w=5.73 l=114.87
XRC_11 copy_1 copy_2 0 sky130_fd_pr__res_high_po w=5.73 l=114.87
XRC_12 copy_1 copy_2 0 sky130_fd_pr__res_high_po w=5.73 l=114.87
XRC_13 copy_1 copy_2 0 sky130_fd_pr__res_high_po w=5.73 l=114.87
XRC_14 copy_1 copy_2 0 sky130_fd_pr__res_high_po w=5.73 l=114.87
XRC_20 copy_2 copy_3 0 sky130_fd_pr__res_high_po w=5.73 l=114.87
XRC_21 copy_2 copy_3 0 sky130_fd_pr__res_high_po w=5.73 l=114.87
XRC_22 copy_2 copy_3 0 sky130_fd_pr__res_high_po w=5.73 l=114.87
XRC_23 copy_2 copy_3 0 sky130_fd_pr__res_high_po w=5.73 l=114.87
XRC_24 copy_2 copy_3 0 sky130_fd_pr__res_high_po w=5.73 l=114.87
XRC_30 copy_3 copy_4 0 sky130_fd_pr__res_high_po w=5.73 l=114.87
XRC_31 copy_3 copy_4 0 sky130_fd_pr__res_high_po w=5.73 l=114.87
XRC_32 copy_3 copy_4 0 sky130_fd_pr__res_high_po w=5.73 l=114.87
XRC_33 copy_3 copy_4 0 sky130_fd_pr__res_high_po w=5.73 l=114.87
XRC_34 copy_3 copy_4 0 sky130_fd_pr__res_high_po w=5.73 l=114.87
XRC_40 copy_4 0 0 sky130_fd_pr__res_high_po w=5.73 l=114.87
XRC_41 copy_4 0 0 sky130_fd_pr__res_high_po w=5.73 l=114.87
XRC_42 copy_4 0 0 sky130_fd_pr__res_high_po w=5.73 l=114.87
XRC_43 copy_4 0 0 sky130_fd_pr__res_high_po w=5.73 l=114.87
XRC_44 copy_4 0 0 sky130_fd_pr__res_high_po w=5.73 l=114.87

.control
set num_threads=1
save avdd vs vso m half vref xrep.a xrep.b vi#branch vhalf#branch
op

* stop when the replica's inner nets are not there, as in an unlabelled layout
let probe_a = 0
let probe_b = 0
let probe_a = length(v(xrep.a))
let probe_b = length(v(xrep.b))
if probe_a = 0
  echo "error: replica net xrep.a is missing"
  quit 1
end
if probe_b = 0
  echo "error: replica net xrep.b is missing"
  quit 1
end

let vs_v = v(vs)
let vs_headroom_v = v(avdd) - v(vs)
echo "operating point: M $&v(m) V, HALF $&v(half) V, VS $&v(vs) V"
echo "vs_v = $&vs_v"
echo "vs_headroom_v = $&vs_headroom_v"

* derive the residual of one leg of ten fingers from the replica fingers
* The replica current is the string voltage over two halves, and the half's
* resistance is read from the bench copy held at 1 V.
let r_half = -1/i(vhalf)
let i_rep = (v(xrep.a) - v(xrep.b))/(2*r_half)
let r_p = (v(vref) - v(xrep.a))/i_rep
let r_n = v(xrep.b)/i_rep
let residual_ohm = (r_n - r_p)/10
echo "replica current $&i_rep A, finger Rp $&r_p ohm, Rn $&r_n ohm"
echo "residual_ohm = $&residual_ohm"

* break the loop by Tian's method, voltage injection then current injection
ac dec 20 0.1 100meg
let v1 = v(vs)
let i1 = i(vi)
alter vi acmag = 0
alter ii acmag = 1
ac dec 20 0.1 100meg
let t = -1/(1 - 1/(2*(ac1.i1*v(vs) - ac1.v1*i(vi)) + ac1.v1 + i(vi)))
let tmag = mag(t)
let tph = 180/pi*cph(t)
let f = frequency
let loop_gain_db = db(tmag[0])
echo "loop_gain_db = $&loop_gain_db"

* find the first crossing of unity loop gain, interpolated in log frequency
let n = length(tmag)
let k = 1
let found = 0
while k < n
  if found = 0
    if tmag[k] < 1
      if tmag[k-1] >= 1
        let x = (0 - db(tmag[k-1])) / (db(tmag[k]) - db(tmag[k-1]))
        let fc = exp(ln(f[k-1]) + x*(ln(f[k]) - ln(f[k-1])))
        let pm = 180 + tph[k-1] + x*(tph[k] - tph[k-1])
        let found = 1
      end
    end
  end
  let k = k + 1
end
if found = 1
  let crossover_khz = real(fc)/1e3
  let phase_margin_deg = real(pm)
  echo "crossover_khz = $&crossover_khz"
  echo "phase_margin_deg = $&phase_margin_deg"
else
  echo "no unity-gain crossing found, phase margin not printed"
end
.endc
.end
