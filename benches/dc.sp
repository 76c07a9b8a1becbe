Faiwick output offset at zero photocurrent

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

* photodiode, cathode on the pad, dark
Iph pad vss dc 0
Cpd pad vss 2p

* ADC input
Cload out vss 2p

Xdut pad out vref vdd vss faiwick

.control
set num_threads=1
save out vref
tran 5n 10u

* averaged over two halves of the last 2 us, which must agree within 0.1 mV
let offset = v(out) - v(vref)
let offset_a = 1
let offset_b = 1
meas tran offset_a avg offset from=8u to=9u
meas tran offset_b avg offset from=9u to=10u
if abs(offset_a) >= 1 or abs(offset_b) >= 1
  echo dc: a measurement failed
  quit 1
end
if abs(offset_a - offset_b) > 1e-4
  echo dc: output not settled
  quit 1
end
let offset_mv = 500 * (offset_a + offset_b)
echo offset_mv = $&offset_mv
.endc
.end
