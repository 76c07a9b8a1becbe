Faiwick supply current at 0 and 20 uA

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

* photodiode, cathode on the pad: 0 uA, then 20 uA from 10 us with a 1 ns edge
Iph pad vss pwl(0 0 10u 0 10.001u 20u)
Cpd pad vss 2p

* ADC input
Cload out vss 2p

Xdut pad out vref vdd vss faiwick

.control
set num_threads=1
save i(Vdd) out
tran 2n 20u

* Each level is averaged over two halves of its last 2 us, and must agree to 0.5%.
let idd = -i(Vdd)
let idle_a = -1
let idle_b = -1
let lit_a = -1
let lit_b = -1
meas tran idle_a avg idd from=8u to=9u
meas tran idle_b avg idd from=9u to=10u
meas tran lit_a avg idd from=18u to=19u
meas tran lit_b avg idd from=19u to=20u
if idle_a <= 0 or idle_b <= 0 or lit_a <= 0 or lit_b <= 0
  echo supply: a measurement failed
  quit 1
end
let idle = (idle_a + idle_b) / 2
let lit = (lit_a + lit_b) / 2
if abs(idle_a - idle_b) > 0.005 * idle or abs(lit_a - lit_b) > 0.005 * lit
  echo supply: current not settled
  quit 1
end
let idle_ma = idle * 1000
let lit_ma = lit * 1000
echo idd_ma = $&idle_ma
echo idd_ma = $&lit_ma
.endc
.end
