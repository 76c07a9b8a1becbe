* Magic's form of pair_test: four 5 um fingers and a dummy
.subckt pair_test PAD VSS
X0 PAD VSS VSS VSS sg13_hv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.45u
X1 VSS VSS PAD VSS sg13_hv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.45u
X2 PAD VSS VSS VSS sg13_hv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.45u
X3 VSS VSS PAD VSS sg13_hv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u
+ w=5u l=0.45u
X4 VSS VSS VSS VSS sg13_hv_nmos w=5u l=0.45u
X5 PAD MID VSS rsil w=2u l=20u
C0 PAD VSS 0.25f
C1 PAD a_158_0# 0.05f
C2 MID VSS 1.5f
.ends
