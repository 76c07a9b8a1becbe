Known-answer run for the recovery post script

* OUT from VSS: 0.55 V, pulled to 0.15 V at the zap (5 us) and back along a line to
* 0.55 V at 16 us, then a 6 mV bump at 18 us and a 3 mV one at 25 us. OUT last leaves
* its 4 mV band at 18.0333 us, so zap_recovery_us = 13.0333.
Vss vss 0 -1.2
Vout out vss PWL(0 0.55 5u 0.55 5.001u 0.15 6u 0.15 16u 0.55 17.9u 0.55 18u 0.556 18.1u 0.55
+ 24.9u 0.55 25u 0.553 25.1u 0.55 35u 0.55)

* big device current, through 1 Ohm: 1.5 A at the zap and none from 5.2 us, then a
* -20 uA spike at 6 us. It stays under 10 uA from 6.05 us, so zap_release_us = 1.05.
Vbig big 0 PWL(0 0 5u 0 5.001u 1.5 5.1u 1.0 5.2u 0 5.9u 0 6u -20u 6.1u 0 35u 0)
Rbig big 0 1

* big gate from the clamp's ground: through 0.6 V (VDD of 1.2 V) it rises twice and
* falls twice, through 0.5 V (VDD of 1.0 V) once each, as its 0.55 V dip stays above
Vclamp_ground vss_c 0 -1.1
Vgate bg vss_c PWL(0 0 5u 0 5.01u 2 5.05u 0.55 5.09u 2 5.2u 0 35u 0)

.control
set num_threads=1
save all @rbig[i]
tran 10n 35u
write hbm.raw
.endc
.end
