VS replica loop stability, settled VS and start-up

.include spice/ladder_array.spice
.include spice/switch_driver.spice
.include spice/vs_replica.spice
.include spice/vs_ota.spice

* supplies, ramped from zero in the transient
VDD avdd 0 dc {vdd} pwl(0 0 10u {vdd})
VREFS vref_src 0 dc {vref} pwl(0 0 10u {vref})
RREF vref_src vref 2

* bias current sunk from the amplifier's bias pin, released once AVDD is up
IB ib 0 dc 2.5u pwl(0 0 5u 0 15u 2.5u)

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

.control
set num_threads=1
save vs vso m half vi#branch
op
let vs_op = v(vs)
echo "operating point: M $&v(m) V, HALF $&v(half) V, VS $&v(vs) V"
echo "vs_v = $&vs_op"

* Tian's method: voltage injection, then current injection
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
let loop_db = db(tmag[0])
echo "loop_gain_db = $&loop_db"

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
  let fc_khz = real(fc)/1e3
  let pm_deg = real(pm)
  echo "crossover_khz = $&fc_khz"
  echo "phase_margin_deg = $&pm_deg"
else
  echo "no unity-gain crossing found, phase margin not printed"
end

* power-up from zero supplies
tran 50n 400u
let vs_end = v(vs)[length(v(vs))-1]
let startup_error_mv = 1000*abs(vs_end - op1.vs_op)
echo "VS at the end of the power-up run $&vs_end V"

* find the last times VS is more than 10 mV and 50 mV from its operating point
let vs_t = v(vs)
let tt = time
let np = length(tt)
let j = 0
let t_out = 0
let t_out50 = 0
while j < np
  if abs(vs_t[j] - op1.vs_op) > 0.01
    let t_out = tt[j]
  end
  if abs(vs_t[j] - op1.vs_op) > 0.05
    let t_out50 = tt[j]
  end
  let j = j + 1
end
let startup_settle_us = t_out/1e-6
echo "startup_settle_us = $&startup_settle_us"
let startup_50mv_us = t_out50/1e-6
echo "startup_50mv_us = $&startup_50mv_us"
echo "startup_error_mv = $&startup_error_mv"
.endc
.end
