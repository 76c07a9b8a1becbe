* Two-stage Miller OTA
.subckt ota INP INN OUT PB VDD VSS

* tail, 20 PB units (200 uA)
XT TAIL PB VDD VDD sg13_lv_pmos w=4u l=1u m=20

* input pair
* Wells sit on TAIL. With them on VDD the body effect takes about 40 mV from the
* tail's headroom, which is under 0.3 V at 1.08 V.
Xpair INP INN TAIL DP DN TAIL ota_input_pair

* mirror load, long for first-stage gain and a low gm against the pair's
* width chosen so that M6 carries 450 uA at the mirror's VGS (systematic offset under 1 mV)
XM3 DN DN VSS VSS sg13_lv_nmos w=20u l=2u ng=4
XM4 DP DN VSS VSS sg13_lv_nmos w=20u l=2u ng=4

* second stage, gm2 about 4 mS at 450 uA for a second pole past 2 f_u
XM6 OUT DP VSS VSS sg13_lv_nmos w=50u l=0.7u ng=10
* load, 45 PB units
XM7 OUT PB VDD VDD sg13_lv_pmos w=4u l=1u m=45

* Miller compensation
* nulling resistor about 550 Ohm, above 1/gm2 to put the zero in the left half-plane
XRZ DP CZ VSS rppd w=2u l=4u
* 2.06 pF for f_u near 95 MHz, bottom plate on OUT
XCC CZ OUT cap_cmim w=37u l=37u
.ends ota
