* HBM PS on the powered channel: positive zap on PAD at 5 us, VSS on the tester ground

.include $ROOT/benches/hbm_tester.sp
.include $ROOT/circuits/faiwick.sp
.include $ROOT/circuits/tia.sp
.include $ROOT/circuits/ota.sp
.include $ROOT/circuits/pad_network.sp
.include $ROOT/circuits/discharge_paths.sp

Xdut pad out vref vdd vss faiwick

* supply through 10 Ohm, reference, photodiode at 10 uA and ADC load, all on VSS
Vsupply supply vss {vdd}
Rsupply supply vdd 10
Vreference vref_source vss {vref}
Rreference vref_source vref 100
Iph pad vss 10u
Cpd pad vss 2p
Cload out vss 2p

* tester on PAD, held charged by its charger until the relay closes
Xzap pad 0 hbm_tester vzap={vesd}
* A first guess at the charge keeps the operating point out of source stepping.
.nodeset v(xzap.store)={vesd}
Vground vss 0 0

* the charge the tester must hold at the zap, for the check below
Vtarget target 0 {vesd}

.control
set num_threads=1

* The channel settles from its operating point, so the relay and the step guard move to 5 us.
alter @v.xzap.vrelay[pwl] = [ 0 0 5u 0 5.00015u 1 ]
alter @v.xzap.vtick[pulse] = [ 0 1 5u 10p 10p 10p 30p 167 ]
save all @n.xdut.xclamp.xbig.nsg13_hv_nmos[ids]
tran 5n 35u
write hbm.raw
listing e > expanded.txt

let stop = time[length(time) - 1]
if stop < 34.99u
  echo "hbm_powered_ps: the transient stopped at $&stop s, before 35 us"
  quit 1
end

* A probe that is not there would read 0 in a measure, so each is checked.
let ibig = 0
let ibig = @n.xdut.xclamp.xbig.nsg13_hv_nmos[ids]
let big_gate = 0
let big_gate = v(xdut.xclamp.bg)
if length(ibig) < length(time) | length(big_gate) < length(time)
  echo "hbm_powered_ps: the big clamp device or its gate is not in the netlist"
  quit 1
end

* powered and settled before the zap
let rails = v(vdd) - v(vss)
let source = v(supply) - v(vss)
let output = v(out) - v(vss)
meas tran rails_before find rails at=4.9u
meas tran source_before find source at=4.9u
meas tran out_early find output at=3.9u
meas tran out_before find output at=4.9u
meas tran store_before find v(xzap.store) at=4.9u
meas tran target find v(target) at=4.9u
if abs(store_before - target) > 0.01 * abs(target)
  echo "hbm_powered_ps: the tester holds $&store_before V before the zap, against $&target V"
  quit 1
end
if abs(rails_before - source_before) > 10m
  echo "hbm_powered_ps: VDD - VSS is $&rails_before V before the zap, against $&source_before V"
  quit 1
end
if abs(out_before - out_early) > 0.4m
  echo "hbm_powered_ps: OUT moves from $&out_early V to $&out_before V before the zap"
  quit 1
end
.endc
.end
