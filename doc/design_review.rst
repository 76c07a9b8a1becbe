Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it at the worst corner. The table keeps each fault that could be shown, the fix that went into the design, and the run that now covers it. A second reading of the plan added case C1. Figures are from the schematic, from the sign-off run of ``signoff run signoff/faiwick.toml`` (and ``signoff/crossings.toml`` for C1) unless the entry says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 20 14

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result now
   * - R1
     - CF written in fF and left out of the loop's natural frequency: 0.6 fF gives zeta 0.12, 12.5 dB of peaking and 14 deg of phase margin.
     - blocker
     - CF is 0.70 pF of cap_cmim, and omega_0 squared is omega_u / (RF (C_T + CF)).
     - ac.peaking_db and loop.pm_deg at fast_1p32V_m40C, ac.bw_mhz at slow_1p08V_105C
     - Met: 0.074 dB and 56.6 deg at fast_1p32V_m40C, 13.0 MHz at slow_1p08V_105C
   * - R2
     - A second pole at only 3 f_0 costs about 20 deg: 37 deg of margin at typical and 2.5 dB of peaking at fast.
     - major
     - Second pole at 2 f_u or more (gm2 about 4 mS at 450 uA, Cc 2.06 pF). The OTA block run at typical gives f_u 96 MHz and an effective second pole of 214 MHz.
     - loop.pm_deg at 0 and 20 uA, every corner
     - Met: 55.8 deg or more at every corner and both photocurrents
   * - R3
     - RF window nearly used up: 20.0 kOhm becomes 22.33 kOhm at slow_1p08V_105C against 22.4 kOhm.
     - major
     - RF is centred at 19.9 kOhm (rppd w=1u l=77.2u).
     - channel.zt_kohm and ac.zt_kohm at every corner
     - Met: channel 17.73 to 22.17 kOhm over the corners
   * - R4
     - D1 sized by junction width. The kit's junction model cannot carry ESD current, so a 60 um junction diode still drops 20.9 V at 1.33 A.
     - blocker
     - D1 is sized by channel width, 1000 um a device (w=10u ng=2 m=100), so the reverse-mode channel carries the zap.
     - hbm_* hv_max_v at every corner
     - Met: 7.04 V worst (PS, slow_1p08V_105C)
   * - R5
     - 1000 um of D1 a device adds about 0.8 pF at the pad, against 200 fF.
     - blocker for one row
     - The stress rows are met first, and the capacitance row stays pending until three attempts are recorded.
     - padcap.cpad_ff at every corner
     - Open: 933 to 975 fF with D1 of 1000 um a device (schematic, every corner, CI run of faiwick.toml). Attempt 1 was run in scratch decks at typical. Attempts 2 and 3 were run on scratch copies of the product with signoff sim: the size given below with hbm_ps, hbm_nd, hbm_pd and hbm_ns at 2000 V at all four corners, the next smaller size at slow_1p08V_105C only, and padcap at typ_1p20V_27C and slow_1p08V_105C. (1) Least capacitance per micron: two 5 um fingers at minimum L are already the best split; ng=1 and ng=4 cost 12 to 33% more for the same drop, so 1000 um stays at 950 fF. (2) Gate-driven primaries, D1p gate on the clamp's N2 and D1n gate on its BG, 5 mm clamp: 600 um a device is the least that keeps hv under 8.0 V (7.28 V worst, ND at slow_1p08V_105C) and gives 629 fF; at 500 um PD reaches 8.22 V, because the PD path does not pass the clamp and its gate drive does not help there. (3) Strongest practical clamp, a 10 mm big NMOS with the primaries as now: 700 um a device gives hv 7.97 V worst (PS, slow_1p08V_105C) and 709 fF; at 600 um PS reaches 8.81 V. The best figure, 629 fF, is three times the limit: a device small enough for 200 fF (at most about 190 um) drops more than 8 V alone at 1.33 A in the kit's models. None of the attempts is taken into the product: each lowers the hv margin and none meets the row
   * - R6
     - The first nanoseconds: 0.09 nC lands on about 15 pF before the clamp conducts, and the input pair sees 5.35 V from gate to well.
     - major
     - A rail decoupler in the clamp block, budgeted as charge (0.2 nC with the rail at 3.6 V or less). It needs at least 56 pF, so it is 60 pF, and a 10 pF kick capacitor lifts the big gate on the zap edge.
     - hbm_ps, hbm_nd and hbm_ptp lv_max_v at every corner, 10 ps step over the first 5 ns
     - Met: lv 3.09 V (PS), 3.05 V (ND) and 3.09 V (PTP) worst, at slow_1p08V_105C
   * - R7
     - The 0.5 Ohm pad line and rail buses, placed between tester and pins, move no figure.
     - major
     - The line and buses sit between the pad structure and the TIA, and the gate is measured against the TIA's own VSS_T.
     - hbm_* gate_max_v
     - Met: gate 3.26 V worst (PS, slow_1p08V_105C)
   * - R8
     - At 4000 V the gate row alone can pass while the rails see about 6 V in the first nanoseconds.
     - major
     - Stretch rows for lv_max_v and hv_max_v at 4000 V sit beside the gate rows.
     - hbm_* at vesd = 4000, all three figures
     - Rows in place. At 4000 V the gate reads 4.54 V and hv 11.7 V (PS, slow_1p08V_105C), so the stretch rows are missed in PS, PD, ND and PTP
   * - R9
     - With RF returned to GATE, RS sits inside the loop with the pad capacitance (a pole near 57 MHz), while a small RS lets several mA through D2 and lifts the gate to about 4.7 V in PS.
     - major
     - RF and CF return to SUM, the pad side of RS. RS is 1.5 kOhm of rsil and meets only the gate.
     - loop.pm_deg, hbm_ps gate_max_v
     - Met: 55.8 deg worst, gate 3.26 V in PS
   * - C1
     - The ramp row runs slow passives only with ss transistors. With a slow timer (0.33 V of lag) and fast, hot transistors the big gate lifts to about 0.5 V, where 3 to 4 mm of NMOS passes more than 100 uA.
     - major
     - Every driver stage leans towards its idle state and a 12 kOhm bleed holds the big gate. The case is a row of its own at ff, 105 C, 1.32 V with wcs resistors and capacitors.
     - ramp.clamp_peak_ua in signoff/crossings.toml
     - Met: 9.8 uA, an upper bound from the whole clamp current. A probe of the big device in a scratch deck read 0.36 uA, with the big gate lifted by 75 mV at most

The plan's remark that the -3 dB point never passes 1/(2 pi RF CF) does not hold near critical damping: at slow_1p08V_105C that frequency is 9.3 MHz, while the channel reaches 13.0 MHz. CF therefore stays at 0.70 pF.
