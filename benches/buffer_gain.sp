buffer open-loop gain on the block alone

.include spice/buffer.spice

* supply and a bias sink in place of the bias block
Vdd avdd 0 {vdd}
IB ib 0 5u

* ladder tap as 10 kOhm of res_high_po
Xbuf tap out fb fbg ib avdd avdd 0 buffer
XRL1 src tap 0 sky130_fd_pr__res_high_po w=5.73 l=351.3
XRL2 src tap 0 sky130_fd_pr__res_high_po w=5.73 l=351.3
Cload out 0 10p
Rload out 0 5k
.param vsrc=0.05
Vsrc src 0 {vsrc}

* loop break at the pair gate, the strap replaced by the source
Vinj fbg fb dc 0 ac 1

.control
set num_threads=1
let gain_worst = 1000
foreach vin 0.05 0.55
  alterparam vsrc = $vin
  reset
  ac dec 20 1 1e4
  let aol_db = db(mag(v(out)/v(fbg)))
  let gdc = aol_db[0]
  let vo = 2*$vin
  echo "at $&vo V out: open-loop gain $&gdc dB"
  if gdc < gain_worst
    let gain_worst = gdc
  end
end
if gain_worst > 999
  echo "no gain measured"
else
  echo "gain_db = $&gain_worst"
end
.endc

.end
