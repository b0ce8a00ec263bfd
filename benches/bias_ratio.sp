bias mirror output ratios into their loads

.include spice/bias.spice

* supply, and the 5 uA bias source with its pin capacitance
VDD avdd 0 {vdd}
IBIAS avdd ibias 5u
CPIN ibias 0 1p

* enable from a logic output, rising at 1 us
VEN en_src 0 dc 0 pwl(0 0 1u 0 1.001u {vdd})
REN en_src en 1k

XBIAS ibias ib_buf ib_ota ib_trim en avdd 0 bias

* next stages' input diodes, each through an ammeter
* buffer: two pfet_01v8_lvt of 8 um by 2 um
VMBUF ib_buf buf_diode 0
XPB1 buf_diode buf_diode avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XPB2 buf_diode buf_diode avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
* VS amplifier: one pfet_01v8 of 40 um by 2 um
VMOTA ib_ota ota_diode 0
XPOTA ota_diode ota_diode avdd avdd sky130_fd_pr__pfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58
* trim DAC: 71 pfet_01v8 units of 1 um by 8 um
VMTRIM ib_trim trim_diode 0
XPTRIM trim_diode trim_diode avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=71 mult=71

.control
set num_threads=1
save ibias ib_buf ib_ota ib_trim vmbuf#branch vmota#branch vmtrim#branch
tran 10n 30u
meas tran i_buf find i(vmbuf) at=29u
meas tran i_ota find i(vmota) at=29u
meas tran i_trim find i(vmtrim) at=29u
meas tran v_buf find v(ib_buf) at=29u
meas tran v_ota find v(ib_ota) at=29u
meas tran v_trim find v(ib_trim) at=29u
meas tran v_ref find v(ibias) at=29u
* outputs sink current from their loads, so the ammeters read negative
let buf_error_pct = 100*(-i_buf/5e-6 - 1)
let ota_error_pct = 100*(-i_ota/2.5e-6 - 1)
let trim_error_pct = 100*(-i_trim/1.25e-6 - 1)
echo "IBIAS at $&v_ref V; IB_BUF at $&v_buf V, IB_OTA at $&v_ota V, IB_TRIM at $&v_trim V"
echo "buf_error_pct = $&buf_error_pct"
echo "ota_error_pct = $&ota_error_pct"
echo "trim_error_pct = $&trim_error_pct"
echo "ratio_error_pct = $&buf_error_pct"
echo "ratio_error_pct = $&ota_error_pct"
echo "ratio_error_pct = $&trim_error_pct"
.endc
.end
