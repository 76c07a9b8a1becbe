* Magic's flat form of frame_test, inner nets as signoff names them
.subckt frame_test PAD VDD VSS
X0 PAD VSS VSS VSS sg13_hv_nmos w=5u l=0.45u
X1 VSS VSS PAD VSS sg13_hv_nmos w=5u l=0.45u
X2 PAD VSS VSS VSS sg13_hv_nmos w=5u l=0.45u
X3 VSS VSS PAD VSS sg13_hv_nmos w=5u l=0.45u
X4 PAD VSS VSS VSS sg13_hv_nmos w=5u l=0.45u
X5 VSS VSS PAD VSS sg13_hv_nmos w=5u l=0.45u
X6 PAD VSS VSS VSS sg13_hv_nmos w=5u l=0.45u
X7 VSS VSS PAD VSS sg13_hv_nmos w=5u l=0.45u
X8 PAD xleft_mid VSS rsil w=2u l=20u
X9 PAD xright_mid VSS rsil w=2u l=20u
X10 VDD net_1 VSS rppd w=0.5u l=20u
X11 net_1 xtimer_rc VSS rppd w=0.5u l=20u
X12 xtimer_rc xtimer_rc VSS VSS sg13_hv_nmos w=5u l=0.45u
X13 VSS xtimer_rc xtimer_rc VSS sg13_hv_nmos w=5u l=0.45u
C0 PAD VSS 1f
C1 xtimer_rc VSS 2f
C2 net_1 VSS 4f
.ends
