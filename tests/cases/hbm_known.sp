Known-answer stress run for the HBM post script

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

* Every node is a PWL source, so the answers can be read off the corners:
* lv_max_v = 4.0 (XL1, a - b at 5 ns), hv_max_v = 6.0 (XH1, gate to bulk at
* 15 ns), and gate_max_v = 3.9 for g1:r1 and g2:r2 (g2 - r2 = -3.9 at 25 ns).
* g1 alone gives 3.7 (3.2 + 0.5 at 30 ns), its 6 V peak at 5 ns falling in the
* first 10 ns. XR and XC see 8.5 V and must not count.
.subckt stress vss
Va a vss PWL(0 0 5n 3.0 12n 0.5 40n 0.5)
Vb b vss PWL(0 0 5n -1.0 20n 1.0 40n 0)
Vc c vss PWL(0 0 8n 2.0 30n -2.5 40n 0)
Vd d vss PWL(0 0 2n 0.2 40n 0.2)
Ve e vss PWL(0 0 15n -5.5 25n 0 40n 0)
Vf f vss PWL(0 0 15n 0.5 40n 0.5)
Vh h vss PWL(0 0 15n 3.0 25n 0 40n 0)
Vg1 g1 vss PWL(0 0 5n 6.0 10n 2.0 30n 3.2 40n 1.0)
Vr1 r1 vss PWL(0 0 20n 0.5 30n -0.5 40n 0)
Vg2 g2 vss PWL(0 0 25n -1.0 40n 0)
Vr2 r2 vss PWL(0 0 25n 2.9 40n 0)

* devices
XL1 a b vss vss sg13_lv_nmos w=1u l=0.13u
XL2 c d d d sg13_lv_pmos w=2u l=0.13u
XH1 vss e vss f sg13_hv_nmos w=1u l=0.45u
XH2 a a a vss sg13_hv_pmos w=2u l=0.4u
XR e h vss rppd w=1u l=10u
XC h e cap_cmim w=5u l=5u
.ends stress

Xs 0 stress

.control
set num_threads=1
save all
tran 0.1n 40n
listing e > expanded.txt
write hbm.raw
.endc
.end
