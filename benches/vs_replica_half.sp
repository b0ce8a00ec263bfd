vs_replica divider ratio at HALF

.include spice/vs_replica.spice

* supplies, gate rail held at its typical level
VDD avdd 0 {vdd}
VREFS vref 0 {vref}
VVS vs 0 1.0

* replica alone, M and HALF unloaded
XREP vref vs 0 m half avdd avdd vs_replica

.control
set num_threads=1
save vref half m
op
let half_error_mv = 1000*(v(half) - v(vref)/2)
let m_error_mv = 1000*(v(m) - v(vref)/2)
echo "operating point: M $&v(m) V, HALF $&v(half) V"
echo "half_error_mv = $&half_error_mv"
echo "m_error_mv = $&m_error_mv"
.endc
.end
