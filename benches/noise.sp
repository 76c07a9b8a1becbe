Faiwick channel input-referred noise at 10 uA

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
noise v(out) Iph dec 50 1k 10meg
setplot noise1
wrdata noise_curve.txt inoise_spectrum
setplot noise2
* inoise_total is integrated over the analysis range, referred to the photodiode current
let in_total = -1
let in_total = inoise_total
if in_total > 0
  let in_na = in_total * 1e9
  echo in_rms_na = $&in_na
else
  echo noise: no integrated input noise
  quit 1
end
.endc
.end
