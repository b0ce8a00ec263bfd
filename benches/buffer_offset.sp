buffer input offset at trim code 64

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

* trim word through 1 kOhm
VT0 vt0 0 {0}
VT1 vt1 0 {0}
VT2 vt2 0 {0}
VT3 vt3 0 {0}
VT4 vt4 0 {0}
VT5 vt5 0 {0}
VT6 vt6 0 {vdd}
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
op
let vos_mv = (v(out)/2 - v(src))*1000
echo "output $&v(out) V at 0.075 V in"
echo "vos_mv = $&vos_mv"
.endc

.end
