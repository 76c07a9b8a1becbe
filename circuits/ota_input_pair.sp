* OTA input pair (first cut)
.subckt ota_input_pair INP INN TAIL DP DN WELL
XM1 DP INP TAIL WELL sg13_lv_pmos w=20u l=0.5u
XM2 DN INN TAIL WELL sg13_lv_pmos w=20u l=0.5u
.ends ota_input_pair
