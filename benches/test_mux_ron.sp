test multiplexer on-resistance from TAP to TEST_OUT

.include spice/test_mux.spice

.options reltol=1e-6

* supply, and the enable from a logic output
VDD avdd 0 {vdd}
VEN en_src 0 {vdd}
REN en_src en 1k

* TAP through the ladder's 10 kohm output resistance, two 5 kohm segments
VTAP tap_src 0 0.15
XRT1 tap_src tap_mid 0 sky130_fd_pr__res_high_po w=5.73 l=86.99
XRT2 tap_mid tap 0 sky130_fd_pr__res_high_po w=5.73 l=86.99

XMUX tap test_out en avdd 0 test_mux

* tester: 10 Mohm and 20 pF, and a forced 10 uA for the measurement
RTEST test_out 0 10meg
CTEST test_out 0 20p
IFORCE test_out 0 10u

.control
set num_threads=1
save tap test_out
dc vtap 0.1 0.7 0.01
let through = 10e-6 + v(test_out)/10e6
let ron = (v(tap) - v(test_out))/through
let k = 0
let n = length(ron)
let lowest = 10
let highest = -10
let ron_max = 0
while k < n
  if v(tap)[k] >= 0.05
    if v(tap)[k] <= 0.55
      if v(tap)[k] < lowest
        let lowest = v(tap)[k]
      end
      if v(tap)[k] > highest
        let highest = v(tap)[k]
      end
      if ron[k] > ron_max
        let ron_max = ron[k]
      end
    end
  end
  let k = k + 1
end
echo "TAP swept from $&lowest V to $&highest V"
* both ends of the range must have been reached
if lowest < 0.06
  if highest > 0.54
    echo "ron_ohm = $&ron_max"
  end
end
.endc
.end
