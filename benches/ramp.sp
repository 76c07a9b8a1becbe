* Clamp on a 10 us supply ramp

* supply ramp through 10 Ohm
Vsupply supply 0 PWL(0 0 10u {vdd})
Rsupply supply vdd 10

* clamp alone, with its decoupler
Xclamp vdd 0 clamp

.control
set num_threads=1
save v(vdd) i(vsupply)
tran 5n 20u

* A signoff run may renumber the clamp's devices, so the big device is not probed.
* We take the clamp's whole supply current less the displacement current of its
* capacitance (timer, kick, decoupler and junctions). That capacitance comes from
* the same run, over 0.5 to 1 us, where VDD is below 0.15 V and nothing conducts.
let iclamp = -i(vsupply)
wrdata ramp_curve.txt v(vdd) iclamp
meas tran i_early avg iclamp from=0.5u to=1u
meas tran v_early1 find v(vdd) at=0.5u
meas tran v_early2 find v(vdd) at=1u
meas tran v_ramp1 find v(vdd) at=2u
meas tran v_ramp2 find v(vdd) at=9u
let c_clamp = i_early * 0.5u / (v_early2 - v_early1)
let slope = (v_ramp2 - v_ramp1) / 7u

* the ramp itself, then the settled supply with no displacement current
meas tran i_ramp max iclamp from=1u to=9.99u
meas tran i_settled max iclamp from=10.05u to=20u
let peak_ramp = i_ramp - c_clamp * slope
let clamp_peak_ua = 1e6 * max(peak_ramp, i_settled)
if c_clamp < 10p | slope <= 0
  echo "ramp: clamp capacitance not found"
  quit 1
end
echo "clamp_peak_ua = $&clamp_peak_ua"
.endc
.end
