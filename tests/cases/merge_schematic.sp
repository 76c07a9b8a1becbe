* Two-unit primary for the merge tests
.subckt pair_test PAD VSS
XD1 PAD VSS VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 m=2
XR1 PAD MID VSS rsil w=2u l=20u
.ends pair_test
