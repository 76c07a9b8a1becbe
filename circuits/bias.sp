* Constant-gm bias (first cut)
.subckt bias PB VDD VSS

* PMOS mirror, the PB unit
XP1 NG PB VDD VDD sg13_lv_pmos w=4u l=1u
XP2 PB PB VDD VDD sg13_lv_pmos w=4u l=1u

* NMOS pair, K = 4
XN1 NG NG VSS VSS sg13_lv_nmos w=2u l=1u
XN2 PB NG NS VSS sg13_lv_nmos w=8u l=1u
XR NS VSS VSS rppd w=1u l=48u

* start-up
XS1 PB SU VSS VSS sg13_lv_nmos w=0.5u l=0.5u
XS2 SU NG VSS VSS sg13_lv_nmos w=2u l=0.5u
XS3 SU VSS VDD VDD sg13_lv_pmos w=0.3u l=10u
.ends bias
