* HBM PTP: positive zap on PAD, a second pad on the same supply grounded

.include $ROOT/benches/hbm_tester.sp
.include $ROOT/circuits/faiwick.sp
.include $ROOT/circuits/tia.sp
.include $ROOT/circuits/ota.sp
.include $ROOT/circuits/pad_network.sp
.include $ROOT/circuits/discharge_paths.sp

* unpowered channel
Xdut pad out vref vdd vss faiwick

* second pad on the same supply pins and clamp, with its own frame straps
Xpad2 pad2 sum2 gate2 vdd_p2 vss_p2 vdd_t2 vss_t2 pad_network
Rvdd_strap2 vdd vdd_p2 {r_vdd_strap} tc1={tc_vdd_strap}
Rvss_strap2 vss_p2 vss {r_vss_strap} tc1={tc_vss_strap}
Rline2 pad2 sum2 0.5
Rbus_vdd2 vdd vdd_t2 0.5
Rbus_vss2 vss vss_t2 0.5
Cw_pad2 pad2 vss 147f
Cw_sum2 sum2 vss_t2 20f
Cw_gate2 gate2 vss_t2 5f

* input pair behind the second pad
* The tail source, the mirror and the reference of that channel are off, so
* 100 kOhm to their rails stands in for them.
Xpair2 ref2 gate2 tail2 dp2 dn2 tail2 ota_input_pair
Rref2 ref2 vss_t2 100k
Rtail2 tail2 vdd_t2 100k
Rdp2 dp2 vss_t2 100k
Rdn2 dn2 vss_t2 100k

* tester on PAD, PAD2 on the tester ground
Xzap pad 0 hbm_tester vzap={vesd}
Vground pad2 0 0

* pins outside the mode float
Rfloat_vdd vdd 0 1G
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
