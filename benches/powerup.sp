* Clamp on a fast supply ramp: the fastest ramp it ignores, and what a faster one draws

* supply ramp from a 0.5 Ohm source
.param ramp=10u
Vsupply supply 0 PWL(0 0 {ramp} {vdd} 1 {vdd})
Rsupply supply vdd 0.5

* clamp alone, with its decoupler
Xclamp vdd 0 clamp

.control
set num_threads=1

* A ramp that leaves the big device under 100 uA (the ramp row's false-fire bound) leaves
* the clamp off. Bisection on the logarithm of the ramp time, 10 ns to 10 us, a fixed
* number of steps. Each tran opens a new plot, so the search state is kept in variables,
* and every reset drops the saved device current, so it is saved again before each run.
set fast = 10n
set slow = 10u
repeat 9
  let ramp = sqrt($fast * $slow)
  let stop = ramp + 6u
  alterparam ramp = $&ramp
  reset
  save v(vdd) @n.xclamp.xbig.nsg13_hv_nmos[ids]
  tran 1n $&stop
  let ibig = 0
  let ibig = @n.xclamp.xbig.nsg13_hv_nmos[ids]
  if length(ibig) < length(time)
    echo "powerup: the big clamp device is not in the netlist"
    quit 1
  end
  meas tran peak max ibig
  if peak < 100u
    set slow = "$&ramp"
  else
    set fast = "$&ramp"
  end
end

* The bisection must have bracketed the edge: off at 10 us, firing at 10 ns.
let slow = $slow
let fast = $fast
if slow > 9.99u | fast < 10.01n
  echo "powerup: no edge between 10 ns and 10 us"
  quit 1
end
let fastest_off_ramp_us = slow * 1e6
echo "fastest_off_ramp_us = $&fastest_off_ramp_us"

* a ramp ten times faster than that edge, from the same source
let ramp = slow / 10
alterparam ramp = $&ramp
let stop = ramp + 6u
reset
save v(vdd) @n.xclamp.xbig.nsg13_hv_nmos[ids]
tran 1n $&stop
let ibig = 0
let ibig = @n.xclamp.xbig.nsg13_hv_nmos[ids]
if length(ibig) < length(time)
  echo "powerup: the big clamp device is not in the netlist"
  quit 1
end
meas tran fast_peak max ibig
let ibig_end = ibig[length(ibig) - 1]
if ibig_end > 1m
  echo "powerup: the clamp still carries $&ibig_end A at the end of the faster ramp's run"
  quit 1
end
meas tran fast_on_start when ibig = 1m rise=1
meas tran fast_on_end when ibig = 1m fall=last
meas tran fast_charge integ ibig from=0 to=$&stop
let settled = ramp + 5u
meas tran vdd_low min v(vdd) from=$&ramp to=$&settled
if fast_peak < 1m
  echo "powerup: the faster ramp did not fire the clamp"
  quit 1
end
let fast_ramp_us = ramp * 1e6
let fast_peak_ma = fast_peak * 1e3
let fast_on_us = (fast_on_end - fast_on_start) * 1e6
let fast_charge_uc = fast_charge * 1e6
echo "fast_ramp_us = $&fast_ramp_us"
echo "fast_peak_ma = $&fast_peak_ma"
echo "fast_on_us = $&fast_on_us"
echo "fast_charge_uc = $&fast_charge_uc"
echo "fast_vdd_low_v = $&vdd_low"
.endc
.end
