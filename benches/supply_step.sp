* Channel at work on a supply step: 200 mV up at 1 us and down at 4 us, 1 ns edges

.include $ROOT/circuits/faiwick.sp
.include $ROOT/circuits/tia.sp
.include $ROOT/circuits/ota.sp
.include $ROOT/circuits/pad_network.sp
.include $ROOT/circuits/discharge_paths.sp

* supplies
Vdd vdd_source 0 PWL(0 {vdd} 1u {vdd} 1.001u {vdd + 0.2} 4u {vdd + 0.2} 4.001u {vdd})
Rdd vdd_source vdd 0.5
Vref vref_source 0 {vref}
Rref vref_source vref 100
Rss vss 0 0.1

* photodiode at 10 uA, cathode on the pad
Iph pad vss 10u
Cpd pad vss 2p

* ADC input
Cload out vss 2p

Xdut pad out vref vdd vss faiwick

.control
set num_threads=1
save out vss @n.xdut.xclamp.xbig.nsg13_hv_nmos[ids]
tran 1n 7u
write step.raw

let stop = time[length(time) - 1]
let ibig = 0
let ibig = @n.xdut.xclamp.xbig.nsg13_hv_nmos[ids]
if stop < 6.99u | length(ibig) < length(time)
  echo "supply_step: the run stopped at $&stop s or lost the big clamp device"
  quit 1
end

* The recovery post script reads OUT's level before each edge, so it must be settled there.
let output = v(out) - v(vss)
meas tran out_early find output at=0.5u
meas tran out_before find output at=0.99u
if abs(out_before - out_early) > 0.4m
  echo "supply_step: OUT moves from $&out_early V to $&out_before V before the first step"
  quit 1
end

let magnitude = abs(ibig)
meas tran ibig_peak max magnitude
let ibig_peak_ua = ibig_peak * 1e6
echo "ibig_peak_ua = $&ibig_peak_ua"
.endc
.end
