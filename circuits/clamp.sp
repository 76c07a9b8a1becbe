* RC-triggered rail clamp (first cut)
.subckt clamp VDD VSS

* timer
XRT VDD RC VSS rppd w=0.5u l=385u
XCT1 RC VSS cap_cmim w=81.6u l=81.6u

* driver
XI1P N1 RC VDD VDD sg13_hv_pmos w=4u l=0.4u
XI1N N1 RC VSS VSS sg13_hv_nmos w=2u l=0.45u
XI2P N2 N1 VDD VDD sg13_hv_pmos w=20u l=0.4u
XI2N N2 N1 VSS VSS sg13_hv_nmos w=10u l=0.45u
XI3P BG N2 VDD VDD sg13_hv_pmos w=10u l=0.4u ng=2 m=10
XI3N BG N2 VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 m=5

* big device
XBIG VDD BG VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 m=350

* rail decoupler
XCD1 VDD VSS cap_cmim w=81.6u l=81.6u
XCD2 VDD VSS cap_cmim w=81.6u l=81.6u
XCD3 VDD VSS cap_cmim w=81.6u l=81.6u
XCD4 VDD VSS cap_cmim w=81.6u l=81.6u
.ends clamp
