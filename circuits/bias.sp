* Constant-gm bias with start-up
.subckt bias PB VDD VSS

* PMOS mirror
* XP2 is the PB unit that every OTA current source copies
XP1 NG PB VDD VDD sg13_lv_pmos w=4u l=1u
XP2 PB PB VDD VDD sg13_lv_pmos w=4u l=1u

* NMOS pair, K = 4
* XN2 is four copies of the XN1 unit. A single w=8u device shifts the current
* by narrow-width effects alone.
XN1 NG NG VSS VSS sg13_lv_nmos w=2u l=1u
XN2 PB NG NS VSS sg13_lv_nmos w=2u l=1u m=4
* sets 10 uA in XP2 at typical
XR NS VSS VSS rppd w=1u l=37.9u

* start-up
* XS1 pulls PB down while SU is high; it only leaks once NG has risen
XS1 PB SU VSS VSS sg13_lv_nmos w=0.5u l=1u
* strong against the pull-up, so SU sits within a few mV of VSS when running
XS2 SU NG VSS VSS sg13_lv_nmos w=2u l=0.5u
* weak pull-up, gated by NG so it is strongest while the core is off: 40 to
* 450 nA standing current once running. One device, because the inner nodes of a
* series stack of long devices swing to -13 V in the HBM runs (quasi-static
* model far past its channel transit time).
XS3 SU NG VDD VDD sg13_lv_pmos w=0.15u l=10u
.ends bias
