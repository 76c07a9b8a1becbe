* Protection leakage, pad at 0 V, 0.35 V and VDD
.include $ROOT/circuits/pad_network.sp
.include $ROOT/circuits/discharge_paths.sp

* supply through 1 Ohm, ramped up over 10 us
Vsupply supply 0 PWL(0 0 10u {vdd})
Rsupply supply vdd 1

* pad through 10 Ohm: 0 V, then 0.35 V from 40 us, then VDD from 70 us
Vpad drive 0 PWL(0 0 40u 0 40.1u 0.35 70u 0.35 70.1u {vdd})
Rdrive drive pad 10

* pad network and clamp, SUM on the 0.5 Ohm line, GATE loaded by the pad network only
Rline pad sum 0.5
Xpad pad sum gate vdd 0 vdd 0 pad_network
Xclamp vdd 0 clamp

.control
set num_threads=1
save v(vdd) v(supply) v(pad) v(drive) i(vsupply) i(vpad)
tran 20n 100u

* Each level is judged over the last 5 us of its 30 us window. The figure sums the
* magnitudes of the supply current and the pad current, so leakage from the pad
* into a rail can never cancel rail-to-rail leakage.
let isup = abs(i(vsupply))
let ipad = abs(i(vpad))
meas tran sup0 avg isup from=35u to=40u
meas tran pad0 avg ipad from=35u to=40u
meas tran sup1 avg isup from=65u to=70u
meas tran pad1 avg ipad from=65u to=70u
meas tran sup2 avg isup from=95u to=100u
meas tran pad2 avg ipad from=95u to=100u
meas tran vdd_end avg v(vdd) from=95u to=100u
meas tran vsupply_end avg v(supply) from=95u to=100u
meas tran vpad_end avg v(pad) from=95u to=100u
if abs(vdd_end - vsupply_end) > 1e-3 | abs(vpad_end - vsupply_end) > 1e-3 | vsupply_end < 1
  echo "leakage: supply or pad did not settle"
  quit 1
end
let leak0 = sup0 + pad0
let leak1 = sup1 + pad1
let leak2 = sup2 + pad2
let protection_ua = 1e6 * max(leak0, max(leak1, leak2))
echo "protection_ua = $&protection_ua"
.endc
.end
