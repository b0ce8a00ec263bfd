ladder with its drivers and the VS loop, static codes and the 511 to 512 step

.include spice/ladder_array.spice
.include spice/switch_driver.spice
.include spice/vs_replica.spice
.include spice/vs_ota.spice

.options klu reltol=1e-5 vntol=1e-7

* supplies
VDD avdd 0 {vdd}
VREFS vref_src 0 {vref}
RREF vref_src vref 2

* bias current sunk from the amplifier's bias pin
IB ib 0 2.5u

* VS loop
XREP vref vs 0 m half avdd avdd vs_replica
XOTA m half vs ib avdd avdd 0 vs_ota
CW_VS vs 0 200f

* code inputs: 511, then 512 at 0.5 us, 0 at 3 us, 1 at 5 us, 1023 at 7 us
VD0 d0_src 0 dc {vdd} pwl(0 {vdd} 0.5u {vdd} 501n 0 5u 0 5001n {vdd})
RD0 d0_src d0 1k
VD1 d1_src 0 dc {vdd} pwl(0 {vdd} 0.5u {vdd} 501n 0 7u 0 7001n {vdd})
RD1 d1_src d1 1k
VD2 d2_src 0 dc {vdd} pwl(0 {vdd} 0.5u {vdd} 501n 0 7u 0 7001n {vdd})
RD2 d2_src d2 1k
VD3 d3_src 0 dc {vdd} pwl(0 {vdd} 0.5u {vdd} 501n 0 7u 0 7001n {vdd})
RD3 d3_src d3 1k
VD4 d4_src 0 dc {vdd} pwl(0 {vdd} 0.5u {vdd} 501n 0 7u 0 7001n {vdd})
RD4 d4_src d4 1k
VD5 d5_src 0 dc {vdd} pwl(0 {vdd} 0.5u {vdd} 501n 0 7u 0 7001n {vdd})
RD5 d5_src d5 1k
VD6 d6_src 0 dc {vdd} pwl(0 {vdd} 0.5u {vdd} 501n 0 7u 0 7001n {vdd})
RD6 d6_src d6 1k
VD7 d7_src 0 dc {vdd} pwl(0 {vdd} 0.5u {vdd} 501n 0 7u 0 7001n {vdd})
RD7 d7_src d7 1k
VD8 d8_src 0 dc {vdd} pwl(0 {vdd} 0.5u {vdd} 501n 0 7u 0 7001n {vdd})
RD8 d8_src d8 1k
VD9 d9_src 0 dc 0 pwl(0 0 0.5u 0 501n {vdd} 3u {vdd} 3001n 0 7u 0 7001n {vdd})
RD9 d9_src d9 1k

* drivers, the termination's input tied low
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

* ladder, buffer input load estimated
XLAD vref 0 tap gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gpt
+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gnt ladder_array
CTAP tap 0 0.2p

.control
set num_threads=1
save tap vs gp8 gn8 gp9 gn9 avdd vref

* check the static codes at operating points
op
let op_511 = v(tap)
let vddv = v(avdd)
set vdd_value = "$&vddv"
let vthp = v(vref) - 0.35
alter vd9 dc = $vdd_value
alter vd8 dc = 0
alter vd7 dc = 0
alter vd6 dc = 0
alter vd5 dc = 0
alter vd4 dc = 0
alter vd3 dc = 0
alter vd2 dc = 0
alter vd1 dc = 0
alter vd0 dc = 0
op
let op_512 = v(tap)
let op_step = (op_512 - op1.op_511) / (1.2/2048) - 1
echo "operating-point step 511 to 512 $&op_step LSB"
alter vd9 dc = 0
alter vd8 dc = $vdd_value
alter vd7 dc = $vdd_value
alter vd6 dc = $vdd_value
alter vd5 dc = $vdd_value
alter vd4 dc = $vdd_value
alter vd3 dc = $vdd_value
alter vd2 dc = $vdd_value
alter vd1 dc = $vdd_value
alter vd0 dc = $vdd_value

* run the code sequence with real edges
tran 0.5n 9u
let vthp = op1.vthp
let t = time
let n = length(t)
let lsb = 1.2/2048
let k = 0
let tap_511_v = 0
let tap_512_v = 0
let tap_0_v = 0
let tap_1_v = 0
let tap_1023_v = 0
let t_gn9_off = 0
let t_gp9_on = 0
let t_gp8_off = 0
let t_gn8_on = 0
let vs_before = 0
let vs_min = 10
while k < n
  if t[k] <= 0.45e-6
    let tap_511_v = v(tap)[k]
    let vs_before = v(vs)[k]
  end
  if t[k] <= 2.95e-6
    let tap_512_v = v(tap)[k]
  end
  if t[k] <= 4.95e-6
    let tap_0_v = v(tap)[k]
  end
  if t[k] <= 6.95e-6
    let tap_1_v = v(tap)[k]
  end
  let tap_1023_v = v(tap)[k]
  if t[k] > 0.5e-6
    if t[k] < 2.95e-6
      if v(vs)[k] < vs_min
        let vs_min = v(vs)[k]
      end
      if t_gn9_off = 0
        if v(gn9)[k] < 0.35
          let t_gn9_off = t[k]
        end
      end
      if t_gp9_on = 0
        if v(gp9)[k] < vthp
          let t_gp9_on = t[k]
        end
      end
      if t_gp8_off = 0
        if v(gp8)[k] > vthp
          let t_gp8_off = t[k]
        end
      end
      if t_gn8_on = 0
        if v(gn8)[k] > 0.35
          let t_gn8_on = t[k]
        end
      end
    end
  end
  let k = k + 1
end

* report, every crossing must have been seen
let step_512_error_lsb = (tap_512_v - tap_511_v)/lsb - 1
echo "tap_0_v = $&tap_0_v"
echo "tap_1_v = $&tap_1_v"
echo "tap_511_v = $&tap_511_v"
echo "tap_512_v = $&tap_512_v"
echo "tap_1023_v = $&tap_1023_v"
echo "step_512_error_lsb = $&step_512_error_lsb"
let vs_dip_mv = 1000*(vs_before - vs_min)
echo "vs_dip_mv = $&vs_dip_mv"
if t_gn9_off > 0
  if t_gp9_on > 0
    let nonoverlap_on_ns = (t_gp9_on - t_gn9_off)/1e-9
    echo "nonoverlap_on_ns = $&nonoverlap_on_ns"
  end
end
if t_gp8_off > 0
  if t_gn8_on > 0
    let nonoverlap_off_ns = (t_gn8_on - t_gp8_off)/1e-9
    echo "nonoverlap_off_ns = $&nonoverlap_off_ns"
  end
end
.endc
.end
