* Shunt-feedback TIA
.subckt tia SUM GATE VREF OUT PB VDD VSS

Xota REFF GATE OUT PB VDD VSS ota

* reference filter, 100 kOhm and 10 pF
XRFLT VREF REFF VSS rppd w=0.5u l=194u
XCFLT REFF VSS cap_cmim w=81.6u l=81.6u

* feedback
* RF 19.9 kOhm at typical, 22.2 and 17.7 kOhm at the corners
XRF OUT SUM VSS rppd w=1u l=77.2u
* CF 0.74 pF, bottom plate on OUT to keep SUM light. With the bond pad's 202 fF and
* the grown D1p at SUM, 0.70 pF let mismatch samples peak past 1 dB at ss, 1.08 V, -40 C, bcs.
XCF SUM OUT cap_cmim w=22.2u l=22.2u
.ends tia
