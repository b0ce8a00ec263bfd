vs_ota open-loop gain on the amplifier alone

.include spice/vs_ota.spice

* supplies and the divider's level on the inverting input
VDD avdd 0 {vdd}
VHALF inn 0 {vref/2}

* bias current sunk from the amplifier's bias pin
IB ib 0 2.5u

* amplifier alone
XOTA inp inn vs ib avdd avdd 0 vs_ota

* close the loop at DC through a replica-like slope of -10 mV per volt of VS
EREP rep 0 vol = '{vref/2} - 0.01*(v(vs) - 1.0)'
LDC rep inp 1e12
CAC inp drive 1
VAC drive 0 dc 0 ac 1

.control
set num_threads=1
save inp inn vs
op
let offset_mv = 1000*(v(inp) - v(inn))
echo "operating point: INP $&v(inp) V, VS $&v(vs) V"
echo "offset_mv = $&offset_mv"
ac dec 10 0.01 100meg
let gain = db(v(vs) / (v(inp) - v(inn)))
let gain_db = gain[0]
echo "gain_db = $&gain_db"
.endc
.end
