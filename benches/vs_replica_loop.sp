VS replica loop under mismatch with the drawn replica

.include spice/vs_replica.spice

* amplifier and bias from their schematics
* The replica's configuration lists only the drawn replica: a block listed
* there without a layout leaves every row on it unmet, so these two come in
* here as plain includes.
.include spice/vs_ota.spice
.include spice/bias.spice

* supplies
VDD avdd 0 {vdd}
VREFS vref_src 0 {vref}
RREF vref_src vref 2

* bias current into the mirror, other branches into AVDD
IBIAS avdd ibias 5u
XBIAS ibias avdd ib avdd avdd avdd 0 bias

* replica loop, closed
* The ladder's gate inverters draw no DC current from VS, so the loop's
* operating point needs only the replica, the amplifier and the bias.
XREP vref vs 0 m half avdd avdd vs_replica
XOTA m half vs ib avdd avdd 0 vs_ota

* estimated wire load of the VS rail
CW_VS vs 0 200f

.control
set num_threads=1
save avdd vs m half vref xrep.a xrep.b
op

* stop when the replica's labelled nets are not there
let probe_a = 0
let probe_b = 0
let probe_a = length(v(xrep.a))
let probe_b = length(v(xrep.b))
if probe_a = 0
  echo "error: replica net xrep.a is missing"
  quit 1
end
if probe_b = 0
  echo "error: replica net xrep.b is missing"
  quit 1
end

let vs_v = v(vs)
let m_half_mv = 1000*(v(m) - v(half))
let drop_p_mv = 1000*(v(vref) - v(xrep.a))
let drop_n_mv = 1000*v(xrep.b)
echo "operating point: M $&v(m) V, HALF $&v(half) V, VS $&v(vs) V"
echo "vs_v = $&vs_v"
echo "m_half_mv = $&m_half_mv"
echo "drop_p_mv = $&drop_p_mv"
echo "drop_n_mv = $&drop_n_mv"
.endc
.end
