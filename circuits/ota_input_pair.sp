* OTA input pair
.subckt ota_input_pair INP INN TAIL DP DN WELL

* 5 um fingers, since wider lv fingers shift the threshold in the models
* 100 uA each: gm about 1.5 mS for the noise budget, VSG 0.5 V at slow and cold
XM1 DP INP TAIL WELL sg13_lv_pmos w=120u l=0.5u ng=24
XM2 DN INN TAIL WELL sg13_lv_pmos w=120u l=0.5u ng=24
.ends ota_input_pair
