* Clamp holding a 2000 V HBM peak current, unpowered
.include $ROOT/circuits/discharge_paths.sp

* 1.33 A into VDD with a 10 ns edge, held to 200 ns
Izap 0 zap PWL(0 0 10n 1.33 200n 1.33)
Vsense zap vdd 0

* clamp alone behind its own drawn path, VSS on ground
Xclamp vdd_c vss_c clamp
Rclamp_vdd vdd vdd_c {r_clamp_vdd} tc1={tc_clamp_vdd}
Rclamp_vss vss_c 0 {r_clamp_vss} tc1={tc_clamp_vss}

.control
set num_threads=1
save v(vdd) i(vsense)
tran 0.1n 200n

* The flat part starts at 20 ns, once the kick and the chain have turned the big device on.
meas tran izap_flat avg i(vsense) from=20n to=200n
meas tran clamp_v max v(vdd) from=20n to=200n
if abs(izap_flat - 1.33) > 0.01
  echo "clamp_hold: zap current is not flat at 1.33 A"
  quit 1
end
if clamp_v <= 0
  echo "clamp_hold: no clamp voltage found"
  quit 1
end
echo "clamp_v = $&clamp_v"
.endc
.end
