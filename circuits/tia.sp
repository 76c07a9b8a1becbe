* Shunt-feedback TIA
.subckt tia SUM GATE VREF OUT PB VDD VSS

Xota REFF GATE OUT PB VDD VSS ota

* reference filter, 100 kOhm and 10 pF
XRFLT VREF REFF VSS rppd w=0.5u l=194u
XCFLT REFF VSS cap_cmim w=81.6u l=81.6u

* feedback
* RF 19.9 kOhm at typical, 22.2 and 17.7 kOhm at the corners
XRF OUT SUM VSS rppd w=1u l=77.2u
* CF 0.74 pF, bottom plate on OUT to keep SUM light. At ss, 1.08 V, -40 C, bcs, 30 mismatch
* samples peak at most 0.63 dB with 0.74 pF and 0.90 dB with 0.70 pF (bond pad at 147 fF);
* the bandwidth row keeps 23% of margin at 0.74 pF, so the peaking margin is kept instead.
XCF SUM OUT cap_cmim w=22.2u l=22.2u
.ends tia
