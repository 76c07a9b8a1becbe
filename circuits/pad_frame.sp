* Pad frame: bond pad, primary pair and rail clamp
* The kit's bondpad model has no elements, so the pad is only metal on PAD.
.subckt pad_frame PAD VDD VSS
Xprimary PAD VDD VSS pad_primary
Xclamp VDD VSS clamp
.ends pad_frame
