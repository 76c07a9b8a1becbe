* HBM PD: positive zap on PAD, VDD grounded

.include $ROOT/benches/hbm_tester.sp
.include $ROOT/circuits/faiwick.sp
.include $ROOT/circuits/tia.sp
.include $ROOT/circuits/ota.sp
.include $ROOT/circuits/pad_network.sp
.include $ROOT/circuits/discharge_paths.sp

* unpowered channel
Xdut pad out vref vdd vss faiwick

* tester on PAD, vdd on the tester ground
Xzap pad 0 hbm_tester vzap={vesd}
Vground vdd 0 0

* pins outside the mode float
Rfloat_vss vss 0 1G
Rfloat_out out 0 1G
Rfloat_vref vref 0 1G

.control
set num_threads=1
save all
tran 1n 2u uic
write hbm.raw
listing e > expanded.txt
.endc
.end
