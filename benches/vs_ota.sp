vs_ota open-loop gain at the replica loop's operating point

.include spice/vs_replica.spice
.include spice/vs_ota.spice

* supplies
VDD avdd 0 {vdd}
VREFS vref_src 0 {vref}
RREF vref_src vref 2

* bias current sunk from the amplifier's bias pin
IB ib 0 2.5u

* replica and amplifier
XREP vref vs 0 m half avdd avdd vs_replica
XOTA inp half vs ib avdd avdd 0 vs_ota

* close the loop at DC only, inject the test signal at AC
LDC m inp 1e12
CAC inp drive 1
VAC drive 0 dc 0 ac 1

.control
set num_threads=1
op
echo "operating point: M $&v(m) V, HALF $&v(half) V, VS $&v(vs) V"
ac dec 10 0.01 100meg
let diff = v(inp) - v(half)
let gain = db(v(vs) / diff)
let gain_dc = gain[0]
echo "gain_db = $&gain_dc"
.endc
.end
