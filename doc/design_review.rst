Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it at the worst corner. The table keeps each fault that could be shown, the fix that went into the design, and the run that now covers it. A second reading of the plan added case C1. Figures are from ``signoff run signoff/faiwick.toml`` with the four drawn cells from their extraction (Magic's capacitors, fingers merged into the schematic's units) and the bias from its schematic, unless the entry says otherwise. The HBM figures are the same within 0.1 V in ``signoff/schematic.toml``, which runs the five modes on the schematic alone.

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
     - Met: 0.24 dB and 54.1 deg at fast_1p32V_m40C, 13.0 MHz at slow_1p08V_105C (0.074 dB, 56.6 deg and 13.0 MHz on the schematic)
   * - R2
     - A second pole at only 3 f_0 costs about 20 deg: 37 deg of margin at typical and 2.5 dB of peaking at fast.
     - major
     - Second pole at 2 f_u or more (gm2 about 4 mS at 450 uA, Cc 2.06 pF). The OTA block run at typical gives f_u 96 MHz and an effective second pole of 214 MHz.
     - loop.pm_deg at 0 and 20 uA, every corner
     - Met: 53.7 deg or more at every corner and both photocurrents (55.8 deg on the schematic)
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
     - Met: 6.91 V worst (PS, slow_1p08V_105C)
   * - R5
     - 1000 um of D1 a device adds about 0.8 pF at the pad, against 200 fF.
     - blocker for one row
     - The stress rows are met first, and the capacitance row stays pending until three attempts are recorded.
     - padcap.cpad_ff at every corner
     - Open: 1329 to 1371 fF on the extracted core (1346 fF at typical), 933 to 975 fF on the schematic, with D1 of 1000 um a device. The drawn straps add 358 fF at PAD (case C3). The three attempts, each in its own record under doc/attempts/, were run on the schematic. Attempt 1 was run in scratch decks at typical. Attempts 2 and 3 were run on scratch copies of the product with signoff sim: the size given below with hbm_ps, hbm_nd, hbm_pd and hbm_ns at 2000 V at all four corners, the next smaller size at slow_1p08V_105C only, and padcap at typ_1p20V_27C and slow_1p08V_105C. (1) Least capacitance per micron: two 5 um fingers at minimum L are already the best split; ng=1 and ng=4 cost 12 to 33% more for the same drop, so 1000 um stays at 950 fF. (2) Gate-driven primaries, D1p gate on the clamp's N2 and D1n gate on its BG, 5 mm clamp: 600 um a device is the least that keeps hv under 8.0 V (7.28 V worst, ND at slow_1p08V_105C) and gives 629 fF; at 500 um PD reaches 8.22 V, because the PD path does not pass the clamp and its gate drive does not help there. (3) Strongest practical clamp, a 10 mm big NMOS with the primaries as now: 700 um a device gives hv 7.97 V worst (PS, slow_1p08V_105C) and 709 fF; at 600 um PS reaches 8.81 V. The best figure, 629 fF, is three times the limit: a device small enough for 200 fF (at most about 190 um) drops more than 8 V alone at 1.33 A in the kit's models. None of the attempts is taken into the product: each lowers the hv margin and none meets the row
   * - R6
     - The first nanoseconds: 0.09 nC lands on about 15 pF before the clamp conducts, and the input pair sees 5.35 V from gate to well.
     - major
     - A rail decoupler in the clamp block, budgeted as charge (0.2 nC with the rail at 3.6 V or less). It needs at least 56 pF, so it is 60 pF, and a 10 pF kick capacitor lifts the big gate on the zap edge.
     - hbm_ps, hbm_nd and hbm_ptp lv_max_v at every corner, 10 ps step over the first 5 ns
     - Met: lv 2.96 V (PS), 3.13 V (ND) and 2.96 V (PTP) worst, at slow_1p08V_105C
   * - R7
     - The 0.5 Ohm pad line and rail buses, placed between tester and pins, move no figure.
     - major
     - The line and buses sit between the pad structure and the TIA, and the gate is measured against the TIA's own VSS_T.
     - hbm_* gate_max_v
     - Met: gate 3.13 V worst (PS, slow_1p08V_105C)
   * - R8
     - At 4000 V the gate row alone can pass while the rails see about 6 V in the first nanoseconds.
     - major
     - Stretch rows for lv_max_v and hv_max_v at 4000 V sit beside the gate rows.
     - hbm_* at vesd = 4000, all three figures
     - Rows in place. At 4000 V the gate reads 4.29 V and hv 11.5 V (PS, slow_1p08V_105C), and hv 10.6 V in ND and 8.17 V in PD, so the stretch rows are missed in PS, PD, ND and PTP
   * - R9
     - With RF returned to GATE, RS sits inside the loop with the pad capacitance (a pole near 57 MHz), while a small RS lets several mA through D2 and lifts the gate to about 4.7 V in PS.
     - major
     - RF and CF return to SUM, the pad side of RS. RS is 1.5 kOhm of rsil and meets only the gate.
     - loop.pm_deg, hbm_ps gate_max_v
     - Met: 53.7 deg worst, gate 3.13 V in PS
   * - C1
     - The ramp row runs slow passives only with ss transistors. With a slow timer (0.33 V of lag) and fast, hot transistors the big gate lifts to about 0.5 V, where 3 to 4 mm of NMOS passes more than 100 uA.
     - major
     - Every driver stage leans towards its idle state and a 12 kOhm bleed holds the big gate. The case is a row of its own at ff, 105 C, 1.32 V with wcs resistors and capacitors.
     - ramp.clamp_peak_ua in signoff/crossings.toml
     - Met: 6.9 uA on the extracted clamp (9.99 uA on the schematic), an upper bound from the whole clamp current. A probe of the big device in a scratch deck read 0.36 uA, with the big gate lifted by 75 mV at most

The plan's remark that the -3 dB point never passes 1/(2 pi RF CF) does not hold near critical damping: at slow_1p08V_105C that frequency is 9.3 MHz, while the channel reaches 13.0 MHz. CF therefore stays at 0.70 pF.

Layout, model and fault plan
----------------------------

The plan's Layout, Model and Planted faults sections got the same kind of reading before any cell was drawn, with scratch decks and one trial extraction. Cases C2 to C4 were found while the cells were drawn. The circuit faults came with the model, which closed L2.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 20 14

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result now
   * - L1
     - One drawn pad network holds two substrate nets. Magic joins every substrate tie of a cell, so D1n's ties on VSS_P and D2n's on VSS_T would short two ports, and with no extracted netlist every row of the channel would stop.
     - blocker
     - The pad network is two drawn cells under the unchanged parent: pad_primary (D1, substrate on VSS_P) at the bond pad and pad_secondary (RS and D2, substrate on VSS_T) beside the TIA.
     - LVS of both cells (``signoff/pad_primary.toml``, ``signoff/pad_secondary.toml``), every row of faiwick.toml on the extracted core
     - Met: both cells match in LVS, and faiwick.toml meets 29 of its 30 rows on the extracted core. The open row is the pad capacitance (out of reach)
   * - L2
     - A circuit fault in a drawn cell's schematic moves nothing once that cell simulates its layout, and RS ten times too short fails no row (gate 3.99 V at worst).
     - major
     - The circuit faults aim at blocks that stay schematic: RF at l=80u or the bias start-up left out, and CF at one tenth for the model.
     - each circuit fault caught in CI
     - Met: the faults check of ``signoff run signoff/faiwick.toml`` catches both patches. With each applied, ``signoff sim`` at slow_1p08V_105C on the extracted core read 22.98 kOhm of transimpedance for RF at l=80u (tests/faults/tia_rf_long.patch), and 14.87 dB of model peaking with 0 of 200 model samples passing for CF at one tenth (tests/faults/tia_cf_tenth.patch)
   * - L3
     - Magic gives every finger as its own device. In that form D1 drops 0.6 to 0.8 V less at 1.33 A and shows 25% less pad capacitance, so a schematic that fails could pass, and the HBM runs grow from 31 to about 1700 MOS devices.
     - major
     - scripts/merge_units.py merges the parallel fingers (and series resistor segments) back into the schematic's units and keeps Magic's capacitors, and every drawn cell signs off on that netlist (``extracted``). The five HBM modes also run on the schematic in ``signoff/schematic.toml``.
     - tests/test_merge_units.py, the drawn cells' rows, faiwick.toml and schematic.toml side by side
     - Met: D1p drops 4.92 V at 1.33 A at slow_1p08V_105C on the merged netlist against 4.13 V finger by finger. HBM hv is 6.91 V on both the extracted core and the schematic. One HBM run takes about 15 s on the extracted core
   * - L4
     - With only the D1n ring left out, the strips in the array still tie VSS_P, and DRC, LVS and our own script stay clean.
     - major
     - The planted layout fault leaves out every D1n tie, ring and strips, as one block of layout/pad_primary.py.
     - three [[fault]] entries in signoff/pad_primary.toml: drc, lvs and our own LU.b row
     - Met: the kit's LU.b flags 100 places, LVS finds the D1n body on an untied substrate, and our script prints lub_worst_um = inf because no tie is left at all, which fails its row
   * - L5
     - The strap budget ignored contacts and vias. 1400 drain contacts alone give 16 mOhm.
     - minor
     - Each layout script counts every contact and via from its drawn cuts at Magic's worst values (22 Ohm a contact, 20 Ohm a via) beside the straps' squares, and a test holds each HBM loop to 0.7 Ohm.
     - layout/*.py printed paths, tests/test_path_resistance.py, and HBM PS and ND with the paths added
     - Met: PAD to VDD_P 0.192 Ohm, VSS_P to PAD 0.191 Ohm, clamp 0.094 Ohm, so the PTP loop is 0.48 Ohm and PS 0.29 Ohm. With these in series on the schematic, hv reads 7.15 V in PS and 6.87 V in ND at slow_1p08V_105C (6.91 and 6.64 V without). Scratch copy, ``signoff sim signoff/schematic.toml``
   * - C2
     - The clamp's own row (2.5 V across the rails at 1.33 A) read 2.51 V at slow_1p08V_105C with 5 mm of big device.
     - major
     - The big device is 5.6 mm (560 units).
     - clamp_hold.clamp_v in signoff/clamp.toml at three corners
     - Met: 2.37 V at slow_1p08V_105C on the extracted clamp
   * - C3
     - The first pad_primary met a 0.1 Ohm path budget with PAD and rail stripes interleaved at close spacing on six metals, and added 893 fF at PAD. The channel read 1884 fF at typical, and noise rose from 5.95 to 6.90 nA.
     - major
     - PAD and rail stripes share only Metal2 and Metal3 with a 1.5 um gap, and only the rail spines use the top metals. Each path is allowed 0.2 Ohm, which the 0.7 Ohm loop still covers.
     - padcap.cpad_ff and noise.in_rms_na on the extracted core, the path test
     - Met as far as it goes: 358 fF of wiring, 1346 fF at typical, noise 6.34 nA worst. The pad capacitance row stays open (R5)
   * - C4
     - The kit's DRC deck builds its wide-metal rule (Mn.e) as a shielded separation against the wide part of the same layer, and on a scratch layout of two Metal2 lines 0.8 um wide and 10 um long at 0.22 um it reported nothing, while it did report M3.b on the same file.
     - minor
     - Our own rule script measures Mn.e with shielding off, and each drawn cell has rows on its margins.
     - rules.mne_margin_um and the other margins in the four cell configurations, tests/test_rule_check.py
     - Met: worst Mn.e margin 0.02 um (clamp), worst LU.b distance 10.5 um (clamp)

Drawn metal and the pad frame
-----------------------------

A review of the drawn core found that the ESD rows left out the metal between the devices, and that the pad frame was not drawn. Case C5 was met while the frame was drawn. Figures are from ``signoff sim`` at slow_1p08V_105C, with the drawn cells from their extraction.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 20 14

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result now
   * - H1
     - Extraction is capacitance only, so d1_drop, clamp_hold and every HBM row saw no strap resistance at all.
     - major
     - ``make layout`` writes circuits/discharge_paths.sp from the cells' path figures, one resistor a path element with its metal's temperature coefficient. The parents, the PTP deck and the cell benches put each element in series where it lies, and every deck that uses them includes the file, so a missing element stops ngspice.
     - d1_drop and clamp_hold rows, every HBM row, tests/test_discharge_paths.py and tests/test_path_elements.py
     - D1p 5.24 V against 5.0 V and the clamp 2.53 V against 2.5 V, both missed until D1p and the clamp grow. HBM PS 7.43 V and PTP 7.42 V on hv, met
   * - H2
     - The bond pad, its feed and the straps between pad_primary and the clamp were not drawn, and faiwick.sp joined the rails at 0 Ohm.
     - major
     - layout/pad_frame.py draws the kit's bond pad, pad_primary turned on its side with its PAD strap fed at the middle, and the clamp, with the feed and both straps on the top metals.
     - signoff/pad_frame.toml: DRC, LVS, extraction, the frame's HBM row and the rule rows
     - Met: feed 0.041 Ohm, VDD strap 0.046 Ohm, VSS strap 0.053 Ohm at 27 C. The bond pad with its feed adds 202 fF of wiring at PAD (152 fF for the pad alone), now Cw_pad
   * - P1
     - The metal budget did not add up once the frame's metal was counted.
     - blocker
     - The HBM rows and the frame's row are the gates, and the PTP loop is summed from the generated file.
     - test_drawn_discharge_loop in tests/test_path_resistance.py
     - Met: the PTP loop is 0.66 Ohm at 27 C against 0.7 Ohm
   * - P2
     - A forced-current frame row of 7.5 V could not pass, since the D1 and clamp rows already use all of it.
     - major
     - The frame's row is HBM PS at 2000 V on the frame alone, hv at most 8.0 V. The frame is one flat netlist, so the row's script gives each child its own side of the drawn paths before it runs the deck.
     - hbm_frame.hv_max_v in signoff/pad_frame.toml, tests/test_frame_hbm.py
     - Met: 7.44 V at slow_1p08V_105C
   * - P3
     - The PTP deck builds its second pad without faiwick.sp, so elements only there would never reach it.
     - major
     - The feed and both D1 paths are in pad_network.sp, and the PTP deck carries the second pad's straps.
     - tests/test_path_elements.py, on each HBM deck's expanded netlist
     - Met: every element stands on both pads
   * - C5
     - TopMetal2 wider than 30 um needs slits, and no slit may lie on a capacitor. The clamp's bars are surrounded by its capacitors, so solid plates across them failed the kit's DRC (Slt.c, Slt.e1).
     - major
     - The straps cross the capacitors as strips of 29 um with no slits. VSS also crosses through the gap between two capacitor rows on three metals, and the plates away from the capacitors carry slits. The script checks Slt.c itself before it writes the GDS.
     - the kit's DRC in signoff/pad_frame.toml
     - Met
