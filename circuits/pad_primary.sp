* Primary pad pair, at the bond pad
.subckt pad_primary PAD VDD_P VSS_P

* D1n 1000 um and D1p 1100 um: the reverse-mode channel carries 1.33 A within the 5.0 V
* row with the cell's drawn path in series (ss, 105 C). At 1000 um D1p read 5.26 V with it.
* Two 5 um fingers a unit give the least capacitance for that drop. Other splits of
* the same drop cost 12 to 33% more in the models (ng=1 or ng=4).
XD1n PAD VSS_P VSS_P VSS_P sg13_hv_nmos w=10u l=0.45u ng=2 m=100
XD1p PAD VDD_P VDD_P VDD_P sg13_hv_pmos w=10u l=0.4u ng=2 m=110
.ends pad_primary
