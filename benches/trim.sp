trim span at the code-128 input

.include spice/bias.spice
.include spice/buffer.spice
.include spice/trim_dac.spice

* supply and bias current
Vdd avdd 0 {vdd}
Ibias avdd ibias 5u
Xbias ibias ib_buf ib_ota ib_trim avdd avdd 0 bias

* replica-loop OTA input as the load of IB_OTA
XOTA ib_ota ib_ota avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* buffer and trim DAC, ladder tap as 10 kOhm of res_high_po
Xbuf tap out fb fbg ib_buf avdd avdd 0 buffer
RSTRAP fb fbg sky130_fd_pr__res_generic_m1 w=0.5 l=2
Xtrim t0 t1 t2 t3 t4 t5 t6 off tap fb ib_trim avdd avdd 0 trim_dac
XRL1 src tap 0 sky130_fd_pr__res_high_po w=5.73 l=351.3
XRL2 src tap 0 sky130_fd_pr__res_high_po w=5.73 l=351.3
Cload out 0 10p
Rload out 0 5k
Vsrc src 0 0.075
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0

* trim word through 1 kOhm
VT0 vt0 0 {b0*vdd}
VT1 vt1 0 {b1*vdd}
VT2 vt2 0 {b2*vdd}
VT3 vt3 0 {b3*vdd}
VT4 vt4 0 {b4*vdd}
VT5 vt5 0 {b5*vdd}
VT6 vt6 0 {b6*vdd}
VOFF voff 0 0
RT0 vt0 t0 1k
RT1 vt1 t1 1k
RT2 vt2 t2 1k
RT3 vt3 t3 1k
RT4 vt4 t4 1k
RT5 vt5 t5 1k
RT6 vt6 t6 1k
ROFF voff off 1k

.control
set num_threads=1

* trim code 0
op
set v0 = $&v(out)

* trim code 127
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
alterparam b5=1
alterparam b6=1
reset
op
set v127 = $&v(out)

let lsb = 1.2/1024
let span_lsb = ($v127 - $v0)/lsb
let step_lsb = span_lsb/127
echo "output $v0 V at code 0, $v127 V at code 127, step $&step_lsb LSB"
echo "span_lsb = $&span_lsb"

* sweep the trim word for the transfer plot
* The sweep goes to a file after the span is printed, so the bench's figure is unchanged.
echo "* trim code, VOUT (V)" > trim_transfer.txt
foreach code 0 16 32 48 64 80 96 112 127
  let rest = $code
  foreach bit 0 1 2 3 4 5 6
    let level = rest - 2 * floor(rest / 2)
    alterparam b$bit = $&level
    let rest = floor(rest / 2)
  end
  reset
  op
  echo "$code $&v(out)" >> trim_transfer.txt
end
.endc

.end
