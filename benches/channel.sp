* Faiwick channel from power-up: transimpedance from two settled photocurrent levels
.include $ROOT/circuits/ota.sp
.include $ROOT/circuits/tia.sp
.include $ROOT/circuits/faiwick.sp
.include $ROOT/circuits/pad_network.sp
.include $ROOT/circuits/discharge_paths.sp

.param ton=30u toff=40u tend=50u

* supplies ramp up together in 10 us
Vsupply vsource 0 PWL(0 0 10u {vdd})
Rsupply vsource vdd 1
Vreference rsource 0 PWL(0 0 10u {vref})
Rreference rsource vref 100

* photodiode: 2 pF with 0, 20 uA, 0 of photocurrent and 1 ns edges
Cpd pad 0 2p
Ipd pad 0 PWL(0 0 {ton} 0 {ton+1n} 20u {toff} 20u {toff+1n} 0)

* ADC input
Cload out 0 2p

Xdut pad out vref vdd vss faiwick
Vground vss 0 0

.control
set num_threads=1
save v(out) v(vref) v(pad)
tran 5n 50u
meas tran dark1 avg v(out) from=28u to=30u
meas tran lit avg v(out) from=38u to=40u
meas tran dark2 avg v(out) from=48u to=50u
meas tran sum_dark avg v(pad) from=28u to=30u
let zt = (lit - (dark1 + dark2)/2) / 20u / 1k
echo "zt_kohm = $&zt"
print dark1 lit dark2 sum_dark
.endc
.end
