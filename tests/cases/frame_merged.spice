* A few units of the merged pad frame, in the form scripts/merge_units.py writes
.subckt pad_frame PAD VDD VSS
Xclamp_XRB xclamp_bg vss vss rppd w=0.5u l=24u
Xprimary_XD1n pad vss vss vss sg13_hv_nmos w=10u l=0.45u ng=2 m=100
Xprimary_XD1p pad vdd vdd vdd sg13_hv_pmos w=10u l=0.4u ng=2 m=100
Xclamp_XBIG vdd xclamp_bg vss vss sg13_hv_nmos w=10u l=0.45u ng=2 m=560
X148 VDD VSS cap_cmim l=81.6u w=40.8u
X1362 VDD xclamp_bg cap_cmim l=81.6u w=40.8u
Rfloat0 net_11_101 0 1e15
C0 PAD VSS 3.6e-13
C1 PAD VDD 1.8e-13
C2 xclamp_bg VSS 5f
C3 VDD xclamp_bg 2f
.ends
