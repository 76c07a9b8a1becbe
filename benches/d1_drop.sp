* D1 drop of the primary pad pair at 1.33 A, both directions
.include $ROOT/circuits/discharge_paths.sp

* rails
Vsupply vdd_p 0 {vdd}

* 1.33 A into PAD from 10 ns, then 1.33 A out of PAD from 210 ns, 10 ns edges
Izap 0 pad PWL(0 0 10n 0 20n 1.33 110n 1.33 120n 0 210n 0 220n -1.33 310n -1.33 320n 0 400n 0)

* the pair behind its own drawn paths, so the drops below are taken at its ports
Xdut pad vdd_d1 vss_d1 pad_primary
Rpad_to_vdd vdd_p vdd_d1 {r_pad_to_vdd} tc1={tc_pad_to_vdd}
Rvss_to_pad vss_d1 0 {r_vss_to_pad} tc1={tc_vss_to_pad}

.control
set num_threads=1
save v(pad) v(vdd_p) i(vsupply)
tran 0.2n 400n

* A measure window past the end of the run reads 0 rather than failing, so the
* end time is checked first.
let stop = time[length(time) - 1]
if stop < 399.9n
  echo "d1_drop: the transient stopped at $&stop s, before 400 ns"
  quit 1
end

* judged from 60 ns after each edge, where the current has been flat for 50 ns
let d1p = v(pad) - v(vdd_p)
let d1n = 0 - v(pad)
meas tran d1p_drop_v avg d1p from=80n to=110n
meas tran d1n_drop_v avg d1n from=280n to=310n
meas tran d1p_early avg d1p from=40n to=50n
meas tran d1n_early avg d1n from=240n to=250n
meas tran i_rail avg i(vsupply) from=80n to=110n

* most of the forward current must return through VDD_P, and the drop must have settled
if i_rail < 1.2 | d1p_drop_v <= 0 | d1n_drop_v <= 0
  echo "d1_drop: the forward currents did not take the D1 paths"
  quit 1
end
if abs(d1p_drop_v - d1p_early) > 0.05 | abs(d1n_drop_v - d1n_early) > 0.05
  echo "d1_drop: the drop was still moving"
  quit 1
end
echo "d1p_drop_v = $&d1p_drop_v"
echo "d1n_drop_v = $&d1n_drop_v"
.endc
.end
