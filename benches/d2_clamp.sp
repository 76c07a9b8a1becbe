* Gate held by D2 at 3 mA, both directions

* rails
Vsupply vdd_t 0 {vdd}

* 3 mA into GATE from 10 ns, then 3 mA out of GATE from 210 ns, 10 ns edges
Iforce 0 gate PWL(0 0 10n 0 20n 3m 110n 3m 120n 0 210n 0 220n -3m 310n -3m 320n 0 400n 0)

* SUM on a 1 GOhm fixture, so RS carries no current
Rsum sum 0 1g

Xdut sum gate vdd_t 0 pad_secondary

.control
set num_threads=1
save v(gate) v(sum) v(vdd_t) i(vsupply)
tran 0.2n 400n

* A measure window past the end of the run reads 0 rather than failing, so the
* end time is checked first.
let stop = time[length(time) - 1]
if stop < 399.9n
  echo "d2_clamp: the transient stopped at $&stop s, before 400 ns"
  quit 1
end

let above = v(gate) - v(vdd_t)
let below = 0 - v(gate)
meas tran gate_above_vdd_v avg above from=80n to=110n
meas tran gate_below_vss_v avg below from=280n to=310n
meas tran above_early avg above from=40n to=50n
meas tran below_early avg below from=240n to=250n
if gate_above_vdd_v <= 0 | gate_below_vss_v <= 0
  echo "d2_clamp: the gate did not pass a rail"
  quit 1
end
if abs(gate_above_vdd_v - above_early) > 0.01 | abs(gate_below_vss_v - below_early) > 0.01
  echo "d2_clamp: the gate was still moving"
  quit 1
end
echo "gate_above_vdd_v = $&gate_above_vdd_v"
echo "gate_below_vss_v = $&gate_below_vss_v"
.endc
.end
