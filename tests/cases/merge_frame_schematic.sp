* Frame for the merge tests: two children, one of them twice
.subckt frame_test PAD VDD VSS
Xleft PAD VSS pair_test
Xright PAD VSS pair_test
Xtimer VDD VSS timer_test
.ends frame_test

.subckt pair_test PAD VSS
XD1 PAD VSS VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 m=2
XR1 PAD MID VSS rsil w=2u l=20u
.ends pair_test

.subckt timer_test TOP BOT
XRT TOP RC BOT rppd w=0.5u l=40u
XN RC RC BOT BOT sg13_hv_nmos w=10u l=0.45u ng=2
.ends timer_test
