* Drawn discharge-path elements, written by `make layout` (scripts/discharge_paths.py) from build/gds/*.path
* r_NAME: Ohm at 27 C, counted at Magic's worst sheet and cut values; tc_NAME: first-order coefficient per K

* pad_frame feed
.param r_feed = 0.0423988
.param tc_feed = 0.00371749

* pad_primary pad_to_vdd
.param r_pad_to_vdd = 0.202491
.param tc_pad_to_vdd = 0.00349215

* pad_primary vss_to_pad
.param r_vss_to_pad = 0.198709
.param tc_vss_to_pad = 0.00349032

* pad_frame vdd_strap
.param r_vdd_strap = 0.0295723
.param tc_vdd_strap = 0.00379968

* pad_frame vss_strap
.param r_vss_strap = 0.0384386
.param tc_vss_strap = 0.00377391

* clamp vdd_side
.param r_clamp_vdd = 0.0558377
.param tc_clamp_vdd = 0.00365537

* clamp vss_side
.param r_clamp_vss = 0.0623798
.param tc_clamp_vss = 0.0036644
