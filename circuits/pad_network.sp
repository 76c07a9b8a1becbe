* Pad network (first cut)
.subckt pad_network PAD SUM GATE VDD_P VSS_P VDD_T VSS_T

* primary pair
XD1n PAD VSS_P VSS_P VSS_P sg13_hv_nmos w=10u l=0.45u ng=2 m=100
XD1p PAD VDD_P VDD_P VDD_P sg13_hv_pmos w=10u l=0.4u ng=2 m=100

* series resistor
XRS SUM GATE VSS_T rsil w=2u l=428u

* secondary pair
XD2n GATE VSS_T VSS_T VSS_T sg13_hv_nmos w=10u l=0.45u ng=2 m=2
XD2p GATE VDD_T VDD_T VDD_T sg13_hv_pmos w=10u l=0.4u ng=2 m=2
.ends pad_network
