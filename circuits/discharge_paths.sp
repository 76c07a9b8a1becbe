* Drawn discharge-path elements, written by `make layout` (scripts/discharge_paths.py) from build/gds/*.path
* r_NAME: Ohm at 27 C, counted at Magic's worst sheet and cut values; tc_NAME: first-order coefficient per K

* pad_frame feed
.param r_feed = 0.0404524
.param tc_feed = 0.00371352

* pad_primary pad_to_vdd
.param r_pad_to_vdd = 0.1921
.param tc_pad_to_vdd = 0.0035

* pad_primary vss_to_pad
.param r_vss_to_pad = 0.1906
.param tc_vss_to_pad = 0.0035

* pad_frame vdd_strap
.param r_vdd_strap = 0.0462993
.param tc_vdd_strap = 0.0038

* pad_frame vss_strap
.param r_vss_strap = 0.0534146
.param tc_vss_strap = 0.0038

* clamp vdd_side
.param r_clamp_vdd = 0.0435
.param tc_clamp_vdd = 0.0035

* clamp vss_side
.param r_clamp_vss = 0.0505
.param tc_clamp_vss = 0.0035
