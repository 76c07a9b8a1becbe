Faiwick overload: five times full-scale photocurrent and the recovery from it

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

* photodiode at 10 uA, stepped to 100 uA from 10 us to 15 us, 2 ns edges
Iph pad vss PWL(0 10u 10u 10u 10.002u 100u 15u 100u 15.002u 10u)
Cpd pad vss 2p

* ADC input
Cload out vss 2p

Xdut pad out vref vdd vss faiwick

.control
set num_threads=1
save out pad vref
tran 1n 25u

let stop = time[length(time) - 1]
if stop < 24.99u
  echo "overload: the transient stopped at $&stop s, before 25 us"
  quit 1
end

* settled levels before the step and long after it, which must agree
meas tran out_before avg v(out) from=9u to=10u
meas tran out_after avg v(out) from=24u to=25u
if abs(out_before - out_after) > 1m
  echo "overload: the output does not return to its level before the step"
  quit 1
end

* recovery: last time the output lies more than 4 mV (1 % of the 0.4 V range) from its level
let error = abs(v(out) - out_after)
let t_recover = -1
meas tran t_recover when error=4m fall=last from=15u
if t_recover < 15u
  echo "overload: no recovery edge found after the step"
  quit 1
end
meas tran out_max max v(out) from=10u to=15.5u
meas tran pad_min min v(pad) from=10u to=15.5u
let recovery_ns = (t_recover - 15.002u) * 1e9
echo recovery_ns = $&recovery_ns
echo out_max_v = $&out_max
echo pad_min_v = $&pad_min
.endc
.end
