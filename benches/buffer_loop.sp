buffer loop gain by Tian's method

.include spice/bias.spice
.include spice/buffer.spice
.include spice/trim_dac.spice

* supply and bias current
Vdd avdd 0 {vdd}
Ibias avdd ibias 5u
Xbias ibias ib_buf ib_ota ib_trim avdd avdd 0 bias

* replica-loop OTA input as the load of IB_OTA
XOTA ib_ota ib_ota avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* buffer and trim DAC at code 64, ladder tap as 10 kOhm of res_high_po
Xbuf tap out fb fbg ib_buf avdd avdd 0 buffer
Xtrim t0 t1 t2 t3 t4 t5 t6 off tap fb ib_trim avdd avdd 0 trim_dac
XRL1 src tap 0 sky130_fd_pr__res_high_po w=5.73 l=351.3
XRL2 src tap 0 sky130_fd_pr__res_high_po w=5.73 l=351.3
Cload out 0 10p
Rload out 0 5k
.param vsrc=0.05
Vsrc src 0 {vsrc}

* trim word through 1 kOhm
VT0 vt0 0 0
VT1 vt1 0 0
VT2 vt2 0 0
VT3 vt3 0 0
VT4 vt4 0 0
VT5 vt5 0 0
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

* loop break at the pair gate: FBG is a port of the buffer, so the source
* alone joins it to the divider tap
Vinj fbg fb dc 0 ac 0
Iinj 0 fb dc 0 ac 0

.control
set num_threads=1
let pm_worst = 1000
let gain_worst = 1000
let ugf_worst = 1e12
let failed = 0
foreach vin 0.05 0.55
  alterparam vsrc = $vin
  reset

  * voltage injection
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 40 1 1g
  let tv = -v(fb)/v(fbg)
  * open-loop gain from the pair gate to OUT, divider and load in place
  let aol = mag(v(out)/v(fbg))
  set vplot = $curplot

  * current injection
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 40 1 1g
  * wire current from the divider side into the gate side
  let iwire = -i(vinj)
  let ti = (1 - iwire)/iwire
  let tv = {$vplot}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_ph = cph(loop)*180/pi
  let aol_db = db({$vplot}.aol)

  * first downward crossing of 0 dB, interpolated
  let gdc = aol_db[0]
  let n = length(loop_db)
  let k = 1
  let found = 0
  while k < n
    if found = 0
      if loop_db[k-1] >= 0
        if loop_db[k] < 0
          let found = k
        end
      end
    end
    let k = k + 1
  end
  if found = 0
    let failed = 1
  else
    let fr = frequency
    let w = loop_db[found-1]/(loop_db[found-1] - loop_db[found])
    let f_cross = real(fr[found-1]) + w*(real(fr[found]) - real(fr[found-1]))
    let ph_cross = loop_ph[found-1] + w*(loop_ph[found] - loop_ph[found-1])
    let pm = 180 + ph_cross
    let ldc = loop_db[0]
    echo "at vin $vin: open-loop gain $&gdc dB, loop gain $&ldc dB, crossing $&f_cross Hz, margin $&pm deg"
    if pm < pm_worst
      let pm_worst = pm
    end
    if gdc < gain_worst
      let gain_worst = gdc
    end
    if f_cross < ugf_worst
      let ugf_worst = f_cross
    end
  end
end

if failed = 0
  let ugf_mhz = ugf_worst/1e6
  echo "phase_margin_deg = $&pm_worst"
  echo "gain_db = $&gain_worst"
  echo "ugf_mhz = $&ugf_mhz"
else
  echo "loop gain crossing not found"
end
.endc

.end
