Faiwick bias start-up from a supply ramp

* Two copies of the bias with its load: one powered by a ramp from 0 to vdd in
* ramp_us, one started in its on state. In each copy the bias and the OTA sit on
* separate sources with the same waveform, so the bias source reads the bias
* current alone.

.param rsource=1

* ramp copy
Vbias_ramp sup_bias_ramp 0 PWL(0 0 {ramp_us*1u} {vdd})
Rbias_ramp sup_bias_ramp vdd_bias_ramp {rsource}
Vload_ramp sup_load_ramp 0 PWL(0 0 {ramp_us*1u} {vdd})
Rload_ramp sup_load_ramp vdd_load_ramp {rsource}
Xbias_ramp pb_ramp vdd_bias_ramp 0 bias
Cwire_ramp pb_ramp vdd_bias_ramp 10f

* on-state copy
Vbias_on sup_bias_on 0 {vdd}
Rbias_on sup_bias_on vdd_bias_on {rsource}
Vload_on sup_load_on 0 {vdd}
Rload_on sup_load_on vdd_load_on {rsource}
Xbias_on pb_on vdd_bias_on 0 bias
Cwire_on pb_on vdd_bias_on 10f

* PB holds its on-state level through the operating point and is released at t = 0
.ic v(pb_on)={vdd-0.6}

* load: the OTA as a follower of vref into the 2 pF ADC load
.include $ROOT/circuits/ota.sp
Vref_ramp ref_ramp_source 0 {vref}
Rref_ramp ref_ramp_source ref_ramp 1k
Xota_ramp ref_ramp out_ramp out_ramp pb_ramp vdd_load_ramp 0 ota
Cload_ramp out_ramp 0 2p
Vref_on ref_on_source 0 {vref}
Rref_on ref_on_source ref_on 1k
Xota_on ref_on out_on out_on pb_on vdd_load_on 0 ota
Cload_on out_on 0 2p

.control
set num_threads=1
save i(vbias_ramp) i(vbias_on)
tran 20n 150u

* A measure window past the end of the run reads 0 rather than failing, so
* the run length is checked first.
let stop = time[length(time) - 1]
if stop < 149.99u
  echo "startup: the transient stopped at $&stop s, before 150 us"
  quit 1
end

meas tran bias_ramp avg i(vbias_ramp) from=140u to=150u
meas tran bias_on avg i(vbias_on) from=140u to=150u
if abs(bias_on) < 1u
  echo "startup: the on-state copy carries $&bias_on A, so it never held its on state"
  quit 1
end

let ratio = bias_ramp / bias_on
let ibias_ua = -1e6 * bias_on
echo "ratio = $&ratio"
echo "ibias_ua = $&ibias_ua"
.endc
.end
