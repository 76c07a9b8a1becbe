# Rows that the Monte Carlo table reads, with bounds unlike each other's

[[spec]]
name = "transimpedance"
figure = "ac.zt_kohm"
min = 17.6
max = 22.4

[[spec]]
name = "bandwidth"
figure = "ac.bw_mhz"
min = 10

[[spec]]
name = "peaking"
figure = "ac.peaking_db"
max = 1.0

[[spec]]
name = "offset_mismatch"
figure = "dc.offset_mv"
min = -30
max = 25

[[spec]]
name = "noise"
figure = "noise.in_rms_na"
max = 8.0
