* RC-triggered rail clamp
.subckt clamp VDD VSS

* reference
* RC follows VDD with 0.5 us, so a zap or a fast supply edge shows as VDD - RC. A 10 us
* ramp leaves 0.07 V of lag and a 200 mV step 0.2 V, both well below the detector's threshold.
XRT VDD RC VSS rppd w=0.5u l=385u
XCT RC VSS cap_cmim w=37u l=40.5u

* detector
* Fires once VDD - RC passes the threshold of one hv PMOS: about 0.4 V at ff and 105 C,
* 0.7 V at ss and -40 C. 40 um lifts the light HF node within a nanosecond of a zap.
XDP HF RC VDD VDD sg13_hv_pmos w=40u l=0.4u ng=8
* 100 kOhm holds HF low when idle: a few uA is all the detector must beat. rhigh, because
* its spread only moves that current.
XRF HF VSS VSS rhigh w=0.5u l=34u

* hold
* While HF is high, XSET charges K to VDD within a nanosecond. K then decays through
* 150 kOhm and 5 pF, and keeps the clamp on for 1.5 to 3 us after the last detection,
* whatever VDD does meanwhile. Nothing else charges K, so the hold cannot latch.
XI1P N1 HF VDD VDD sg13_hv_pmos w=4u l=0.4u
XI1N N1 HF VSS VSS sg13_hv_nmos w=5u l=0.45u
XSET K N1 VDD VDD sg13_hv_pmos w=40u l=0.4u ng=8
XRH K VSS VSS rppd w=0.5u l=288.2u
XCH K VSS cap_cmim w=82.2u l=40.5u

* second stage: HF or K takes N2 down
* XP2 is weak, so either input pulls N2 down once it passes an NMOS threshold. HF acts a
* nanosecond before K does, which keeps the rail 0.7 V lower in a zap on a powered part.
XN2A N2 HF VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8
XN2B N2 K VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8
XP2 N2 K VDD VDD sg13_hv_pmos w=4u l=0.4u

* tracker
* While the clamp holds, XTP ties RC to VDD, so the detector measures only a new rise. Its
* gate lags N2 by 0.25 us, so it stays on while VDD climbs back from the hold's sag at the
* release (0.8 V to 1.32 V through 10 Ohm at ff and 105 C); without the lag the
* detector saw that climb as a zap and the clamp parked half on.
XRTG N2 TG VSS rhigh w=0.5u l=34u
XCTG TG VSS cap_cmim w=37u l=40.5u
XTP RC TG VDD VDD sg13_hv_pmos w=4u l=0.4u

* driver
* 1 mm charges the big gate (about 14 pF) within a nanosecond once N2 falls. The pull-down
* is small so that it barely fights the kick capacitor in the first nanoseconds of a zap
* on a powered part, where N2 still sits high.
XI3P BG N2 VDD VDD sg13_hv_pmos w=10u l=0.4u ng=2 m=100
XI3N BG N2 VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2

* big gate bleed and kick
* 12 kOhm holds BG low while the chain is below threshold. The 10 pF kick lifts BG with
* a fast rail edge before the chain can drive it, yet moves BG by only 20 mV on a 10 us ramp.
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
