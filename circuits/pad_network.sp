* Pad network
.subckt pad_network PAD SUM GATE VDD_P VSS_P VDD_T VSS_T

* primary pair
* 1000 um each: the reverse-mode channel carries 1.33 A at 4.9 V or less (ss, 105 C).
* Two 5 um fingers a unit give the least capacitance for that drop. Other splits of
* the same drop cost 12 to 33% more in the models (ng=1 or ng=4).
XD1n PAD VSS_P VSS_P VSS_P sg13_hv_nmos w=10u l=0.45u ng=2 m=100
XD1p PAD VDD_P VDD_P VDD_P sg13_hv_pmos w=10u l=0.4u ng=2 m=100

* series resistor
* 1.5 kOhm (214 squares) holds the secondary current near 3 mA in PS mode
XRS SUM GATE VSS_T rsil w=2u l=428u

* secondary pair
* 60 um each keeps the gate within 1.0 V of a TIA rail at 3 mA
XD2n GATE VSS_T VSS_T VSS_T sg13_hv_nmos w=10u l=0.45u ng=2 m=6
XD2p GATE VDD_T VDD_T VDD_T sg13_hv_pmos w=10u l=0.4u ng=2 m=6
.ends pad_network
