* Pad network
* The two halves are separate cells because each holds one substrate net.
.subckt pad_network PAD SUM GATE VDD_P VSS_P VDD_T VSS_T
Xprimary PAD VDD_P VSS_P pad_primary
Xsecondary SUM GATE VDD_T VSS_T pad_secondary
.ends pad_network
