* Whole channel on a fast supply ramp: the clamp and VDD 20 us after the ramp starts

.include $ROOT/circuits/faiwick.sp
.include $ROOT/circuits/tia.sp
.include $ROOT/circuits/ota.sp
.include $ROOT/circuits/pad_network.sp
.include $ROOT/circuits/discharge_paths.sp

* The first run ramps in 10 us, which the ramp row shows leaves the clamp off, and gives
* the level that the idle channel settles to through this source. The second ramps in ramp_ns.
.param reference=1
.param fast_ramp={ramp_ns}
.param ramp={reference ? 10u : fast_ramp * 1n}

* supply and reference ramp together, photodiode dark
Vsupply supply 0 PWL(0 0 {ramp} {vdd})
Rsupply supply vdd {rsource}
Vreference reference_source 0 PWL(0 0 {ramp} {vref})
Rreference reference_source vref 100
Cpd pad 0 2p
Cload out 0 2p

Xdut pad out vref vdd vss faiwick
Vground vss 0 0

.control
set num_threads=1

save v(vdd) @n.xdut.xclamp.xbig.nsg13_hv_nmos[ids]
tran 5n 20.5u
let stop = time[length(time) - 1]
let ibig = 0
let ibig = @n.xdut.xclamp.xbig.nsg13_hv_nmos[ids]
if stop < 20.49u | length(ibig) < length(time)
  echo "fast_ramp: the 10 us run stopped at $&stop s or lost the big clamp device"
  quit 1
end
meas tran vdd_idle find v(vdd) at=20u
meas tran ibig_idle find ibig at=20u
if abs(ibig_idle) > 10u
  echo "fast_ramp: the 10 us ramp leaves $&ibig_idle A in the big device, so it is no reference"
  quit 1
end

* Each tran opens a new plot, so the idle level is kept in a variable, and reset drops
* the saved device current, so it is saved again.
set vdd_idle = "$&vdd_idle"
alterparam reference=0
reset
save v(vdd) @n.xdut.xclamp.xbig.nsg13_hv_nmos[ids]
tran 5n 20.5u
let stop = time[length(time) - 1]
let ibig = 0
let ibig = @n.xdut.xclamp.xbig.nsg13_hv_nmos[ids]
if stop < 20.49u | length(ibig) < length(time)
  echo "fast_ramp: the fast run stopped at $&stop s or lost the big clamp device"
  quit 1
end
meas tran vdd_late find v(vdd) at=20u
meas tran ibig_late find ibig at=20u
meas tran ibig_peak max ibig

let ibig_ua = abs(ibig_late) * 1e6
let vdd_error_mv = (vdd_late - $vdd_idle) * 1e3
let ibig_peak_ma = ibig_peak * 1e3
echo "ibig_ua = $&ibig_ua"
echo "vdd_error_mv = $&vdd_error_mv"
echo "ibig_peak_ma = $&ibig_peak_ma"
.endc
.end
