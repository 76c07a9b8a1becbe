* RC-triggered rail clamp
.subckt clamp VDD VSS

* timer
* 198 kOhm and 10 pF: 2.0 us at typical, 1.6 us at bcs, 2.4 us at wcs
XRT VDD RC VSS rppd w=0.5u l=385u
XCT RC VSS cap_cmim w=81.6u l=81.6u

* driver
* Each stage leans towards the idle state (N1 low, N2 high, BG low). On a slow supply
* ramp the timer lags VDD by up to 0.32 V, and with balanced stages the chain half-fires
* below 0.7 V at ff and 105 C, where the big device already draws milliamperes.
XI1P N1 RC VDD VDD sg13_hv_pmos w=8u l=0.4u ng=2
XI1N N1 RC VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4
XI2P N2 N1 VDD VDD sg13_hv_pmos w=40u l=0.4u ng=4
XI2N N2 N1 VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 m=8
* 1 mm charges the big gate (about 14 pF) within a nanosecond once the rail is up
XI3P BG N2 VDD VDD sg13_hv_pmos w=10u l=0.4u ng=2 m=100
XI3N BG N2 VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 m=8

* big gate bleed and kick
* 12 kOhm holds BG low while the chain is below threshold. The 10 pF kick lifts BG with
* a fast rail edge before the unpowered chain can drive it, yet moves BG by only 20 mV
* on a 10 us ramp.
XRB BG VSS VSS rppd w=0.5u l=24u
XCK VDD BG cap_cmim w=81.6u l=81.6u

* big device
* 6.7 mm: 2.18 V across the device at 1.33 A (ss, 105 C), 2.39 V with the cell's drawn
* path in series; 5.6 mm read 2.59 V with its path
XBIG VDD BG VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 m=672

* rail decoupler
* 60 pF takes the first 0.2 nC of a zap at 3.3 V, before the big device conducts
XCD1 VDD VSS cap_cmim w=81.6u l=81.6u
XCD2 VDD VSS cap_cmim w=81.6u l=81.6u
XCD3 VDD VSS cap_cmim w=81.6u l=81.6u
XCD4 VDD VSS cap_cmim w=81.6u l=81.6u
XCD5 VDD VSS cap_cmim w=81.6u l=81.6u
XCD6 VDD VSS cap_cmim w=81.6u l=81.6u
.ends clamp
