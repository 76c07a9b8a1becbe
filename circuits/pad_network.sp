* Pad network
* The two halves are separate cells because each holds one substrate net.
.subckt pad_network PAD SUM GATE VDD_P VSS_P VDD_T VSS_T

* drawn paths: the bond pad's feed to the PAD strap, and each D1 array to its rail spine
* Each D1 path sits on its rail side, where it is in series with that array alone.
Rfeed PAD PAD_S {r_feed} tc1={tc_feed}
Rpad_to_vdd VDD_P VDD_D1 {r_pad_to_vdd} tc1={tc_pad_to_vdd}
Rvss_to_pad VSS_D1 VSS_P {r_vss_to_pad} tc1={tc_vss_to_pad}

Xprimary PAD_S VDD_D1 VSS_D1 pad_primary
Xsecondary SUM GATE VDD_T VSS_T pad_secondary
.ends pad_network
