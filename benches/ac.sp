Faiwick channel small-signal transimpedance at 10 uA

.include $ROOT/circuits/faiwick.sp
.include $ROOT/circuits/tia.sp
.include $ROOT/circuits/ota.sp
.include $ROOT/circuits/pad_network.sp
.include $ROOT/circuits/discharge_paths.sp

* supplies
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.5
Vref vref_src 0 {vref}
Rref vref_src vref 100
Rss vss 0 0.1

* photodiode, cathode on the pad
Iph pad vss dc 10u ac 1
Cpd pad vss 2p

* ADC input
Cload out vss 2p

Xdut pad out vref vdd vss faiwick

.control
set num_threads=1
op
ac dec 200 100k 1g

* The drive is 1 A, so |v(out)| reads in Ohm.
let zt = abs(v(out))
let zt_ref = zt[0]
wrdata ac_curve.txt zt
let zt_db = db(zt/zt_ref)
let bw = -1
meas ac bw when zt_db=-3.0103 fall=last
let peak = vecmax(zt_db)
if peak < 0
  let peak = 0
end

if bw > 0
  let zk = zt_ref / 1000
  let bwm = bw / 1e6
  echo zt_kohm = $&zk
  echo bw_mhz = $&bwm
  echo peaking_db = $&peak
else
  echo ac: no -3 dB point below 1 GHz
  quit 1
end
.endc
.end
