* Secondary protection, beside the TIA
.subckt pad_secondary SUM GATE VDD_T VSS_T

* series resistor
* 1.5 kOhm (214 squares) holds the secondary current near 3 mA in PS mode
XRS SUM GATE VSS_T rsil w=2u l=428u

* secondary pair
* 60 um each keeps the gate within 1.0 V of a TIA rail at 3 mA
XD2n GATE VSS_T VSS_T VSS_T sg13_hv_nmos w=10u l=0.45u ng=2 m=6
XD2p GATE VDD_T VDD_T VDD_T sg13_hv_pmos w=10u l=0.4u ng=2 m=6
.ends pad_secondary
