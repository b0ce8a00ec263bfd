dac10 offset at code 128 before and after trim

.include spice/ladder_array.spice
.include spice/switch_driver.spice
.include spice/vs_replica.spice
.include spice/vs_ota.spice
.include spice/buffer.spice
.include spice/trim_dac.spice
.include spice/bias.spice
.include spice/test_mux.spice
.include spice/dac_core.spice

* Every operating point here needs gmin stepping, so the plain Newton attempt
* before it is skipped.
.options noopiter

VAVDD avdd 0 {vdd}
VREFSRC vref_src 0 {vref}
RREF vref_src vref 2
IBIAS avdd ibias 5u

* code 128
VC0 c0_src 0 0
VC1 c1_src 0 0
VC2 c2_src 0 0
VC3 c3_src 0 0
VC4 c4_src 0 0
VC5 c5_src 0 0
VC6 c6_src 0 0
VC7 c7_src 0 {vdd}
VC8 c8_src 0 0
VC9 c9_src 0 0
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

* trim word at zero (64), test mode off
VT0 t0_src 0 0
VT1 t1_src 0 0
VT2 t2_src 0 0
VT3 t3_src 0 0
VT4 t4_src 0 0
VT5 t5_src 0 0
VT6 t6_src 0 {vdd}
RT0 t0_src t0 1k
RT1 t1_src t1 1k
RT2 t2_src t2 1k
RT3 t3_src t3 1k
RT4 t4_src t4 1k
RT5 t5_src t5 1k
RT6 t6_src t6 1k
RMUX muxen 0 1k

XCORE c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 muxen t0 t1 t2 t3 t4 t5 t6 avdd ibias vref avdd 0 vout test_out dac_core

CLOAD vout 0 10p
RLOAD vout 0 5k
CTEST test_out 0 20p
RTEST test_out 0 10meg

* temperature probe for restoring the corner after the search
BTEMP temp_probe 0 V=temper
RTEMP temp_probe 0 1meg

.control
set num_threads=1

* untrimmed offset at the corner's own conditions
op
set corner_temp = $&v(temp_probe)
set corner_vdd = $&v(avdd)
let untrimmed = v(vout) / (v(vref_src) / 1024) - 128
set untrimmed_lsb = $&untrimmed

* move to 27 C and 1.8 V
* The sources are altered in place, not by alterparam and reset, because
* each reset loads the models and the netlist again.
alter vavdd dc=1.8
alter vc7 dc=1.8
option temp=27

* successive approximation at 27 C and 1.8 V
* Keep the largest code whose output is at or below the ideal 0.150 V.
set code = 0
foreach weight 64 32 16 8 4 2 1
  let trial = $code + $weight
  set trial_code = $&trial
  let t0 = 1.8 * (trial - 2 * floor(trial / 2))
  let t1 = 1.8 * (floor(trial / 2) - 2 * floor(trial / 4))
  let t2 = 1.8 * (floor(trial / 4) - 2 * floor(trial / 8))
  let t3 = 1.8 * (floor(trial / 8) - 2 * floor(trial / 16))
  let t4 = 1.8 * (floor(trial / 16) - 2 * floor(trial / 32))
  let t5 = 1.8 * (floor(trial / 32) - 2 * floor(trial / 64))
  let t6 = 1.8 * floor(trial / 64)
  alter vt0 dc=$&t0
  alter vt1 dc=$&t1
  alter vt2 dc=$&t2
  alter vt3 dc=$&t3
  alter vt4 dc=$&t4
  alter vt5 dc=$&t5
  alter vt6 dc=$&t6
  op
  let error = v(vout) / (v(vref_src) / 1024) - 128
  echo "trial $trial_code error $&error LSB"
  if error <= 0
    set code = $trial_code
    set low_error = $&error
  end
end

* take the next code up where it lands closer
* A search that ends at code 0 has already seen code 1 land above the target.
set compare_next = 0
if $code > 0
  if $code < 127
    set compare_next = 1
  end
end
if $compare_next = 1
  let trial = $code + 1
  set trial_code = $&trial
  let t0 = 1.8 * (trial - 2 * floor(trial / 2))
  let t1 = 1.8 * (floor(trial / 2) - 2 * floor(trial / 4))
  let t2 = 1.8 * (floor(trial / 4) - 2 * floor(trial / 8))
  let t3 = 1.8 * (floor(trial / 8) - 2 * floor(trial / 16))
  let t4 = 1.8 * (floor(trial / 16) - 2 * floor(trial / 32))
  let t5 = 1.8 * (floor(trial / 32) - 2 * floor(trial / 64))
  let t6 = 1.8 * floor(trial / 64)
  alter vt0 dc=$&t0
  alter vt1 dc=$&t1
  alter vt2 dc=$&t2
  alter vt3 dc=$&t3
  alter vt4 dc=$&t4
  alter vt5 dc=$&t5
  alter vt6 dc=$&t6
  op
  let error = v(vout) / (v(vref_src) / 1024) - 128
  echo "trial $trial_code error $&error LSB"
  if abs(error) < abs($low_error)
    set code = $trial_code
  end
end

* trimmed offset back at the corner's conditions
let chosen = $code
let t0 = $corner_vdd * (chosen - 2 * floor(chosen / 2))
let t1 = $corner_vdd * (floor(chosen / 2) - 2 * floor(chosen / 4))
let t2 = $corner_vdd * (floor(chosen / 4) - 2 * floor(chosen / 8))
let t3 = $corner_vdd * (floor(chosen / 8) - 2 * floor(chosen / 16))
let t4 = $corner_vdd * (floor(chosen / 16) - 2 * floor(chosen / 32))
let t5 = $corner_vdd * (floor(chosen / 32) - 2 * floor(chosen / 64))
let t6 = $corner_vdd * floor(chosen / 64)
alter vt0 dc=$&t0
alter vt1 dc=$&t1
alter vt2 dc=$&t2
alter vt3 dc=$&t3
alter vt4 dc=$&t4
alter vt5 dc=$&t5
alter vt6 dc=$&t6
alter vavdd dc=$corner_vdd
alter vc7 dc=$corner_vdd
option temp=$corner_temp
op
let trimmed = v(vout) / (v(vref_src) / 1024) - 128
echo "conditions restored: $&v(temp_probe) C, $&v(avdd) V"
echo "trim_code = $code"
echo "untrimmed_lsb = $untrimmed_lsb"
echo "trimmed_lsb = $&trimmed"
.endc
.end
