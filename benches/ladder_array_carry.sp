ladder_array major-carry switch error, array alone

.include spice/ladder_array.spice

.param vs=1.0
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0 b7=0 b8=0 b9=0

VREFSRC vref_src 0 {vref}
RREF vref_src vref 2
VAVDD avdd 0 {vdd}
VVS vs 0 {vs}

* gate drive through 1 kohm: a set bit turns the PMOS on and the NMOS off
VGP0 gp0_src 0 {(1-b0)*vdd}
VGP1 gp1_src 0 {(1-b1)*vdd}
VGP2 gp2_src 0 {(1-b2)*vdd}
VGP3 gp3_src 0 {(1-b3)*vdd}
VGP4 gp4_src 0 {(1-b4)*vdd}
VGP5 gp5_src 0 {(1-b5)*vdd}
VGP6 gp6_src 0 {(1-b6)*vdd}
VGP7 gp7_src 0 {(1-b7)*vdd}
VGP8 gp8_src 0 {(1-b8)*vdd}
VGP9 gp9_src 0 {(1-b9)*vdd}
VGN0 gn0_src 0 {(1-b0)*vs}
VGN1 gn1_src 0 {(1-b1)*vs}
VGN2 gn2_src 0 {(1-b2)*vs}
VGN3 gn3_src 0 {(1-b3)*vs}
VGN4 gn4_src 0 {(1-b4)*vs}
VGN5 gn5_src 0 {(1-b5)*vs}
VGN6 gn6_src 0 {(1-b6)*vs}
VGN7 gn7_src 0 {(1-b7)*vs}
VGN8 gn8_src 0 {(1-b8)*vs}
VGN9 gn9_src 0 {(1-b9)*vs}
RGP0 gp0_src gp0 1k
RGP1 gp1_src gp1 1k
RGP2 gp2_src gp2 1k
RGP3 gp3_src gp3 1k
RGP4 gp4_src gp4 1k
RGP5 gp5_src gp5 1k
RGP6 gp6_src gp6 1k
RGP7 gp7_src gp7 1k
RGP8 gp8_src gp8 1k
RGP9 gp9_src gp9 1k
RGN0 gn0_src gn0 1k
RGN1 gn1_src gn1 1k
RGN2 gn2_src gn2 1k
RGN3 gn3_src gn3 1k
RGN4 gn4_src gn4 1k
RGN5 gn5_src gn5 1k
RGN6 gn6_src gn6 1k
RGN7 gn7_src gn7 1k
RGN8 gn8_src gn8 1k
RGN9 gn9_src gn9 1k

* termination held to ground
RGPT avdd gpt 1k
RGNT vs gnt 1k

XDUT vref 0 tap gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gpt
+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gnt ladder_array

.control
set num_threads=1

* code 86
alterparam b1=1
alterparam b2=1
alterparam b4=1
alterparam b6=1
reset
op
set tap86 = $&v(tap)

* code 938
alterparam b0=0
alterparam b1=1
alterparam b2=0
alterparam b3=1
alterparam b4=0
alterparam b5=1
alterparam b6=0
alterparam b7=1
alterparam b8=1
alterparam b9=1
reset
op
set tap938 = $&v(tap)

* code 511
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
alterparam b5=1
alterparam b6=1
alterparam b7=1
alterparam b8=1
alterparam b9=0
reset
op
set tap511 = $&v(tap)
set n8_511 = $&v(xdut.n8)

* code 512
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=0
alterparam b5=0
alterparam b6=0
alterparam b7=0
alterparam b8=0
alterparam b9=1
reset
op
set tap512 = $&v(tap)
set s9_512 = $&v(xdut.s9)

* probe every labelled ladder node, switch node and rung metal end
let probe_sum = v(xdut.n0) + v(xdut.n1) + v(xdut.n2) + v(xdut.n3) + v(xdut.n4) + v(xdut.n5)
let probe_sum = probe_sum + v(xdut.n6) + v(xdut.n7) + v(xdut.n8) + v(xdut.s0) + v(xdut.s1) + v(xdut.s2)
let probe_sum = probe_sum + v(xdut.s3) + v(xdut.s4) + v(xdut.s5) + v(xdut.s6) + v(xdut.s7) + v(xdut.s8)
let probe_sum = probe_sum + v(xdut.s9) + v(xdut.st) + v(xdut.r1_m) + v(xdut.r2_m) + v(xdut.r3_m) + v(xdut.r4_m)
let probe_sum = probe_sum + v(xdut.r5_m) + v(xdut.r6_m) + v(xdut.r7_m) + v(xdut.r8_m) + v(xdut.r9_m)
echo "probed_nets = 29"

* carry step against the endpoint LSB of the tap
let lsb = ($tap938 - $tap86) / (938 - 86)
let step = ($tap512 - $tap511) / lsb
let carry_error = step - 1
let lsb_uv = lsb * 1e6
let s9_drop_mv = (1.2 - $s9_512) * 1e3
echo "tap_lsb_uv = $&lsb_uv"
echo "n8_511_v = $n8_511"
echo "s9_drop_mv = $&s9_drop_mv"
echo "carry_error_lsb = $&carry_error"
.endc
.end
