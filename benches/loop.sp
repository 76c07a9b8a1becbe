Faiwick TIA loop gain at the OTA output, 0 and 20 uA

* The channel is spelled out here as the top level and the TIA build it, so
* that the loop can be opened between the OTA output and RF, CF and the load.
* Keep these lines in step with both.

.include $ROOT/circuits/ota.sp
.include $ROOT/circuits/pad_network.sp
.include $ROOT/circuits/discharge_paths.sp

.param iph=0 vinj=1 iinj=0

* supplies
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.5
Vref vref_src 0 {vref}
Rref vref_src vref 100
Rss vss 0 0.1

* photodiode, cathode on the pad
Iph pad vss dc {iph}
Cpd pad vss 2p

* ADC input
Cload out vss 2p

* top level
Xpad pad sum gate vdd_p vss_p vdd_t vss_t pad_network
Xclamp vdd_c vss_c clamp
Rvdd_strap vdd vdd_p {r_vdd_strap} tc1={tc_vdd_strap}
Rvss_strap vss_p vss {r_vss_strap} tc1={tc_vss_strap}
Rclamp_vdd vdd vdd_c {r_clamp_vdd} tc1={tc_clamp_vdd}
Rclamp_vss vss_c vss {r_clamp_vss} tc1={tc_clamp_vss}
Rline pad sum 0.5
Rbus_vdd vdd vdd_t 0.5
Rbus_vss vss vss_t 0.5
Xbias pb vdd_t vss_t bias
Cw_pad pad vss 147f
Cw_sum sum vss_t 20f
Cw_gate gate vss_t 5f
Cw_out out vss_t 20f
Cw_pb pb vdd_t 10f

* TIA, with its output split at the probe
Xota reff gate amp pb vdd_t vss_t ota
XRFLT vref reff vss_t rppd w=0.5u l=194u
XCFLT reff vss_t cap_cmim w=81.6u l=81.6u
XRF out sum vss_t rppd w=1u l=77.2u
XCF sum out cap_cmim w=22.2u l=22.2u

* Tian probe: zero volts and zero amps at DC, so the operating point is untouched
Vamp amp probe dc 0 ac 0
Vinj out probe dc 0 ac {vinj}
Iinj 0 probe dc 0 ac {iinj}

.control
set num_threads=1
let ok = 1

foreach current 0 20u
  alterparam iph = $current
  alterparam vinj = 1
  alterparam iinj = 0
  reset
  ac dec 100 1k 1g
  set voltage_run = $curplot
  alterparam vinj = 0
  alterparam iinj = 1
  reset
  ac dec 100 1k 1g
  set current_run = $curplot

* Voltage and current ratios either side of the probe, then the loop gain
* T = (Tv Ti - 1) / (Tv + Ti + 2).
  let tv = -{$voltage_run}.v(probe) / {$voltage_run}.v(out)
  let ti = {$current_run}.i(vamp) / {$current_run}.i(vinj)
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop)
  let loop_phase = 180 / pi * cph(loop)
  let crossing = -1
  meas ac crossing when loop_db=0 fall=1
  let phase_at_crossing = 1
  if crossing > 0
    meas ac phase_at_crossing find loop_phase at=crossing
  end
  if phase_at_crossing < 0
    let margin = 180 + phase_at_crossing
    echo pm_deg = $&margin
  else
    echo loop: no unity-gain crossing at $current
    let ok = 0
  end
end

if ok = 0
  quit 1
end
.endc
.end
