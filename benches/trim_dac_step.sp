trim DAC steps on the block alone

.include spice/trim_dac.spice

* supply and a bias sink in place of the bias block
Vdd avdd 0 {vdd}
IB ib 0 1.25u

* TAP and FB held at the code-128 levels
Xtrim t0 t1 t2 t3 t4 t5 t6 off tap fb ib avdd avdd 0 trim_dac
Vtap tap 0 0.15
Vfb fb 0 0.15

* trim word through 1 kOhm
VT0 vt0 0 0
VT1 vt1 0 0
VT2 vt2 0 0
VT3 vt3 0 0
VT4 vt4 0 0
VT5 vt5 0 0
VT6 vt6 0 0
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
let supply = @vdd[dc]
let current = vector(128)
let code = 0
while code < 128
  let rest = code
  let bit = 0
  while bit < 7
    let level = (rest - 2*floor(rest/2))*supply
    alter vt$&bit dc = $&level
    let rest = floor(rest/2)
    let bit = bit + 1
  end
  op
  let current[code] = i(vtap)
  let code = code + 1
end
let fixed = i(vfb)
let mean = (current[127] - current[0])/127
let smallest = 1e9
let largest = -1e9
let k = 1
while k < 128
  let step = current[k] - current[k-1]
  if step < smallest
    let smallest = step
  end
  if step > largest
    let largest = step
  end
  let k = k + 1
end
let mean_na = mean*1e9
let fixed_na = fixed*1e9
let min_ratio = smallest/mean
let max_ratio = largest/mean
echo "mean step $&mean_na nA, FB current $&fixed_na nA, steps from $&min_ratio to $&max_ratio of the mean"
if mean > 0
  echo "step_na = $&mean_na"
  echo "min_step_ratio = $&min_ratio"
  echo "max_step_ratio = $&max_ratio"
else
  echo "no trim current measured"
end
.endc

.end
