dac10 major-carry switch error from operating points

.include spice/ladder_array.spice
.include spice/switch_driver.spice
.include spice/vs_replica.spice
.include spice/vs_ota.spice
.include spice/buffer.spice
.include spice/trim_dac.spice
.include spice/bias.spice
.include spice/test_mux.spice
.include spice/dac_core.spice

.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0 b7=0 b8=0 b9=0

VAVDD avdd 0 {vdd}
VREFSRC vref_src 0 {vref}
RREF vref_src vref 2
IBIAS avdd ibias 5u

* code bits
VC0 c0_src 0 {b0*vdd}
VC1 c1_src 0 {b1*vdd}
VC2 c2_src 0 {b2*vdd}
VC3 c3_src 0 {b3*vdd}
VC4 c4_src 0 {b4*vdd}
VC5 c5_src 0 {b5*vdd}
VC6 c6_src 0 {b6*vdd}
VC7 c7_src 0 {b7*vdd}
VC8 c8_src 0 {b8*vdd}
VC9 c9_src 0 {b9*vdd}
RC0 c0_src c0 1k
RC1 c1_src c1 1k
RC2 c2_src c2 1k
RC3 c3_src c3 1k
RC4 c4_src c4 1k
RC5 c5_src c5 1k
RC6 c6_src c6 1k
RC7 c7_src c7 1k
RC8 c8_src c8 1k
RC9 c9_src c9 1k

* trim at zero (64), test mode off
VT6 t6_src 0 {vdd}
RT6 t6_src t6 1k
RT0 t0 0 1k
RT1 t1 0 1k
RT2 t2 0 1k
RT3 t3 0 1k
RT4 t4 0 1k
RT5 t5 0 1k
RMUX muxen 0 1k

XCORE c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 muxen t0 t1 t2 t3 t4 t5 t6 avdd ibias vref avdd 0 vout test_out dac_core

CLOAD vout 0 10p
RLOAD vout 0 5k
CTEST test_out 0 20p
RTEST test_out 0 10meg

.control
set num_threads=1

* Vectors belong to the plot of each operating point, so the taps are kept
* in control variables.

* code 86
alterparam b1=1
alterparam b2=1
alterparam b4=1
alterparam b6=1
reset
op
set tap86 = $&v(xcore.tap)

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
set tap938 = $&v(xcore.tap)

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
set tap511 = $&v(xcore.tap)
set vs511 = $&v(xcore.vs)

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
set tap512 = $&v(xcore.tap)

* carry step against the endpoint LSB of the tap
let lsb = ($tap938 - $tap86) / (938 - 86)
let step = ($tap512 - $tap511) / lsb
let switch_error = step - 1
let lsb_uv = lsb * 1e6
echo "endpoint_lsb_uv = $&lsb_uv"
echo "vs_v = $vs511"
echo "switch_error_lsb = $&switch_error"
.endc
.end
