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
     - CF is a cap_cmim of 0.74 pF (0.70 pF until case C6), and omega_0 squared is omega_u / (RF (C_T + CF)).
     - ac.peaking_db and loop.pm_deg at fast_1p32V_m40C, ac.bw_mhz at slow_1p08V_105C
     - Met: 0.12 dB of peaking at fast_1p32V_m40C, 55.0 deg of phase margin worst over the corners and both photocurrents (slow_1p08V_105C), and 12.29 MHz worst (slow_1p08V_m40C; 12.32 MHz at slow_1p08V_105C), from ``signoff sim`` of ac and loop with the bond pad at 147 fF. The schematic figures were not rerun after that change
   * - R2
     - A second pole at only 3 f_0 costs about 20 deg: 37 deg of margin at typical and 2.5 dB of peaking at fast.
     - major
     - Second pole at 2 f_u or more (gm2 about 4 mS at 450 uA, Cc 2.06 pF). The OTA block run at typical gives f_u 96 MHz and an effective second pole of 214 MHz.
     - loop.pm_deg at 0 and 20 uA, every corner
     - Met: 55.0 deg or more at every corner and both photocurrents (``signoff sim signoff/faiwick.toml loop``)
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
     - Met: 7.01 V worst (ND, slow_1p08V_105C), with every drawn path in series (case H1). D1p is now 1100 um
   * - R5
     - 1000 um of D1 a device adds about 0.8 pF at the pad, against 200 fF.
     - blocker for one row
     - The stress rows are met first, and the capacitance row stays pending until three attempts are recorded.
     - padcap.cpad_ff at every corner
     - Open: 1401 to 1446 fF on the extracted core (1419 fF at typical), 963 to 1008 fF on the schematic, with D1n of 1000 um and D1p of 1100 um. The bond pad itself is not counted (case H2). The attempts below were made when D1p was 1000 um and the figure 1346 fF. The three attempts, each in its own record under doc/attempts/, were run on the schematic. Attempt 1 was run in scratch decks at typical. Attempts 2 and 3 were run on scratch copies of the product with signoff sim: the size given below with hbm_ps, hbm_nd, hbm_pd and hbm_ns at 2000 V at all four corners, the next smaller size at slow_1p08V_105C only, and padcap at typ_1p20V_27C and slow_1p08V_105C. (1) Least capacitance per micron: two 5 um fingers at minimum L are already the best split; ng=1 and ng=4 cost 12 to 33% more for the same drop, so 1000 um stays at 950 fF. (2) Gate-driven primaries, D1p gate on the clamp's N2 and D1n gate on its BG, 5 mm clamp: 600 um a device is the least that keeps hv under 8.0 V (7.28 V worst, ND at slow_1p08V_105C) and gives 629 fF; at 500 um PD reaches 8.22 V, because the PD path does not pass the clamp and its gate drive does not help there. (3) Strongest practical clamp, a 10 mm big NMOS with the primaries as now: 700 um a device gives hv 7.97 V worst (PS, slow_1p08V_105C) and 709 fF; at 600 um PS reaches 8.81 V. The best figure, 629 fF, is three times the limit: a device small enough for 200 fF (at most about 190 um) drops more than 8 V alone at 1.33 A in the kit's models. None of the attempts is taken into the product: each lowers the hv margin and none meets the row
   * - R6
     - The first nanoseconds: 0.09 nC lands on about 15 pF before the clamp conducts, and the input pair sees 5.35 V from gate to well.
     - major
     - A rail decoupler in the clamp block, budgeted as charge (0.2 nC with the rail at 3.6 V or less). It needs at least 56 pF, so it is 60 pF, and a 10 pF kick capacitor lifts the big gate on the zap edge.
     - hbm_ps, hbm_nd and hbm_ptp lv_max_v at every corner, 10 ps step over the first 5 ns
     - Met: lv 2.97 V (PS), 2.95 V (ND) and 2.96 V (PTP) worst, at slow_1p08V_105C with the drawn paths in. The powered rows of case S1 add the same figure for a zap on a working part: 2.85 V (PS) and 2.84 V (ND) at fast_1p32V_m40C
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
     - Rows in place. At 4000 V, slow_1p08V_105C, with the drawn paths in, the gate reads 4.33 V in PS and PTP, and hv 11.66 V in PS, 11.64 V in PTP, 11.38 V in ND and 8.16 V in PD, so the stretch rows are missed in PS, PD, ND and PTP. NS meets them (hv 7.96 V)
   * - R9
     - With RF returned to GATE, RS sits inside the loop with the pad capacitance (a pole near 57 MHz), while a small RS lets several mA through D2 and lifts the gate to about 4.7 V in PS.
     - major
     - RF and CF return to SUM, the pad side of RS. RS is 1.5 kOhm of rsil and meets only the gate.
     - loop.pm_deg, hbm_ps gate_max_v
     - Met: 55.0 deg worst, gate 3.13 V in PS
   * - C1
     - The ramp row runs slow passives only with ss transistors. With a slow timer (0.33 V of lag) and fast, hot transistors the big gate lifts to about 0.5 V, where 3 to 4 mm of NMOS passes more than 100 uA.
     - major
     - First, every driver stage leaned towards its idle state, which case S1 showed to be wrong for a powered part. The trigger now compares VDD with a 0.5 us reference, which lags a 10 us ramp by only 0.07 V, against a threshold of 0.4 V or more, and a 12 kOhm bleed holds the big gate. The case is a row of its own at ff, 105 C, 1.32 V with wcs resistors and capacitors.
     - ramp.clamp_peak_ua in signoff/crossings.toml
     - Met: 4.44 uA on the extracted clamp with the new trigger (``signoff run signoff/crossings.toml``), an upper bound from the whole clamp current; 3.65 uA worst at the four corners (``signoff sim signoff/faiwick.toml ramp``)

The plan's remark that the -3 dB point never passes 1/(2 pi RF CF) does not hold near critical damping: at slow_1p08V_105C that frequency is about 9.7 MHz with CF at 0.74 pF, while the channel reaches 12.3 MHz. CF is therefore set by peaking and phase margin (case C6), not by that bound.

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
     - Met: both cells match in LVS, and faiwick.toml meets every row on the extracted core but the pad capacitance (out of reach)
   * - L2
     - A circuit fault in a drawn cell's schematic moves nothing once that cell simulates its layout, and RS ten times too short fails no row (gate 3.99 V at worst).
     - major
     - The circuit faults aim at blocks that stay schematic: RF at l=80u or the bias start-up left out, and CF at one tenth for the model.
     - each circuit fault caught in CI
     - Met: the faults check of ``signoff run signoff/faiwick.toml`` catches both patches, in the CI run on a clean clone of this issue's last code: RF at l=80u (tests/faults/tia_rf_long.patch) reads 22.98 kOhm of transimpedance at slow_1p08V_105C against 22.4 kOhm, and with CF at one tenth (tests/faults/tia_cf_tenth.patch) 0 of 200 model samples pass at every corner
   * - L3
     - Magic gives every finger as its own device. In that form D1 drops 0.6 to 0.8 V less at 1.33 A and shows 25% less pad capacitance, so a schematic that fails could pass, and the HBM runs grow from 31 to about 1700 MOS devices.
     - major
     - scripts/merge_units.py merges the parallel fingers (and series resistor segments) back into the schematic's units and keeps Magic's capacitors, and every drawn cell signs off on that netlist (``extracted``). The five HBM modes also run on the schematic in ``signoff/schematic.toml``.
     - tests/test_merge_units.py, the drawn cells' rows, faiwick.toml and schematic.toml side by side
     - Met: when D1p was 1000 um with no drawn path, it dropped 4.92 V at 1.33 A at slow_1p08V_105C on the merged netlist against 4.13 V finger by finger. HBM hv now reads 7.01 V (ND) on the extracted core and on the schematic, both with the drawn paths in
   * - L4
     - With only the D1n ring left out, the strips in the array still tie VSS_P, and DRC, LVS and our own script stay clean.
     - major
     - The planted layout fault leaves out every D1n tie, ring and strips, as one block of layout/pad_primary.py.
     - three [[fault]] entries in signoff/pad_primary.toml: drc, lvs and our own LU.b row
     - Met: the kit's LU.b flags 100 places, LVS finds the D1n body on an untied substrate, and our script now prints a finite figure when no tie is left (case S4), so the LU.b row fails by its value, a margin of -123.76 um
   * - L5
     - The strap budget ignored contacts and vias. 1400 drain contacts alone give 16 mOhm.
     - minor
     - Each layout script counts every contact and via from its drawn cuts at Magic's worst values (22 Ohm a contact, 20 Ohm a via) beside the straps' squares, and a test holds each HBM loop to 0.7 Ohm.
     - layout/*.py printed paths, tests/test_path_resistance.py, and HBM PS and ND with the paths added
     - Met, and taken further by H1 and P1: the paths now stand in series in every ESD row. PAD to VDD_P 0.2025 Ohm, VSS_P to PAD 0.1987 Ohm, the clamp 0.0558 and 0.0624 Ohm, and with the frame's feed and straps the PTP loop is 0.672 Ohm at 27 C, each measured on the drawn shapes (case S4)
   * - C2
     - The clamp's own row (2.5 V across the rails at 1.33 A) read 2.51 V at slow_1p08V_105C with 5 mm of big device.
     - major
     - The big device went to 5.6 mm (560 units), and to 6.7 mm (672 units) once its drawn path was in series (case H1).
     - clamp_hold.clamp_v in signoff/clamp.toml at three corners
     - Met: 2.38 V at slow_1p08V_105C on the extracted clamp with its drawn path in series
   * - C3
     - The first pad_primary met a 0.1 Ohm path budget with PAD and rail stripes interleaved at close spacing on six metals, and added 893 fF at PAD. The channel read 1884 fF at typical, and noise rose from 5.95 to 6.90 nA.
     - major
     - PAD and rail stripes share only Metal2 and Metal3 with a 1.5 um gap, and only the rail spines use the top metals. Each path is allowed 0.2 Ohm, which the 0.7 Ohm loop still covers.
     - padcap.cpad_ff and noise.in_rms_na on the extracted core, the path test
     - Met as far as it goes: the channel reads 1419 fF at typical with D1p at 1100 um and the double rings, noise 6.57 nA worst. The pad capacitance row stays open (R5)
   * - C4
     - The kit's DRC deck builds its wide-metal rule (Mn.e) as a shielded separation against the wide part of the same layer, and on a scratch layout of two Metal2 lines 0.8 um wide and 10 um long at 0.22 um it reported nothing, while it did report M3.b on the same file.
     - minor
     - Our own rule script measures Mn.e with shielding off, and each drawn cell has rows on its margins.
     - rules.mne_margin_um and the other margins in the four cell configurations, tests/test_rule_check.py
     - Met: worst Mn.e margin 0.06 um (clamp and frame), worst M1.e margin 0.02 um (pad cells and frame), worst LU.b distance 5.8 um (pad_primary and the frame), each from ``signoff run`` of the cell's configuration

Drawn metal, the pad frame, the rings and the Monte Carlo
---------------------------------------------------------

The drawn core was measured against the plan: its layout, extraction and discharge paths read from the GDS and the scripts, and the model's Monte Carlo run against mismatch samples of the transistors (H1 to H7). The plan was then changed and read again for faults (P1 to P5). Cases C5 and C6 were met while the frame was drawn and the rows were rerun. Figures are from ``signoff run`` of the configuration named, at slow_1p08V_105C, with the drawn cells from their extraction and every drawn path in series, unless the entry says otherwise.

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
     - Extraction is capacitance only, so d1_drop, clamp_hold and every HBM row saw no strap resistance at all. With the paths in series D1p read 5.24 V against its 5.0 V row and the clamp, its bars counted, 2.59 V against 2.5 V.
     - major
     - ``make layout`` writes circuits/discharge_paths.sp from the cells' path figures: one resistor a path element at 27 C with its metal's temperature coefficient. pad_network.sp carries the feed and both D1 paths, faiwick.sp the frame's straps and the clamp's two sides, the PTP deck its second pad's straps, and the cell benches their own cell's path. D1p grew to 1100 um, the clamp's big device to 6.7 mm.
     - d1_drop in signoff/pad_primary.toml, clamp_hold in signoff/clamp.toml, every HBM row of signoff/faiwick.toml and signoff/schematic.toml, tests/test_discharge_paths.py (the committed file equals what ``make layout`` writes)
     - Met at every corner: D1p 4.90 V and D1n 4.95 V, the clamp 2.38 V (worst corner slow_1p08V_105C). HBM at 2000 V: hv 6.95 V (PS), 7.01 V (ND), 7.00 V (PTP); gate 3.13 V; lv 2.97 V (PS)
   * - H2
     - The bond pad, its feed and the straps between pad_primary and the clamp were not drawn, and faiwick.sp joined the rails at 0 Ohm.
     - major
     - layout/pad_frame.py draws the kit's bond pad, pad_primary turned on its side with its PAD strap fed at its middle, and the clamp, with the feed and both straps on the top metals. circuits/pad_frame.sp is their parent.
     - signoff/pad_frame.toml: DRC, LVS, extraction through our merge script, the frame's HBM row and the rule rows
     - Met: SIGNOFF PASS. Feed 0.0424 Ohm, VDD strap 0.0296 Ohm, VSS strap 0.0384 Ohm at 27 C, measured on the drawn shapes. With the kit's default bond pad stack (case S3) the bond pad and its feed add 147 fF at PAD beyond pad_primary's wiring (``make extracted``); faiwick.sp carries it as Cw_pad (147 fF), outside the locked pad capacitance
   * - H3
     - One guard ring on the devices tied to the pad, with open diffusion corners, and LU.a not measured.
     - major
     - D1n and D2n in a p+ ring on their substrate net inside an n-well ring on their cell's VDD net; D1p and D2p with an n+ ring in their well and a p+ ring on the substrate net outside it; ring diffusion closed at the corners with plain Activ. scripts/rule_check.py measures LU.a.
     - the kit's DRC and LVS in the pad cells' and the frame's configurations, the LU.a and LU.b rows, tests/test_rule_check.py (known answer, a violation found, garbled input fails)
     - Met: DRC and LVS clean, worst LU.a distance 18.1 um (D1p, in pad_primary and the frame) against 20 um, worst LU.b distance 5.8 um (pad_primary and the frame). The rings add 8 fF of PAD wiring to pad_primary
   * - H4
     - The model's Monte Carlo drew process spread on top of a corner: bandwidth sigma 6.2 times that of the transistors at slow_1p08V_m40C.
     - major
     - The model bench runs 40 seeded mismatch samples of its block runs (the OTA's open loop with its bias fitted sample by sample, RF and CF on their mismatch sections, the offset), fits their mean and covariance, and draws 200 samples from it, with no process spread on top.
     - ``make monte-carlo`` at slow_1p08V_m40C and ss_1p08V_m40C_bcs (doc/monte_carlo.csv), model_yield in signoff/faiwick.toml, and at ss_1p08V_m40C_bcs in signoff/crossings.toml; tests/test_model.py (a draw gives back its covariance), tests/test_monte_carlo.py
     - Met. Model beside 100 transistor samples on seeds it was not fitted to (case S6), ``make monte-carlo``: bandwidth 12.09 +- 0.042 MHz against 12.27 +- 0.038 MHz at slow_1p08V_m40C (sigma ratio 1.11), 17.84 +- 0.109 against 18.17 +- 0.097 MHz at ss_1p08V_m40C_bcs (1.11). 200 of 200 model samples pass at both Monte Carlo corners
   * - H5
     - No current-density budget for the discharge path; a D1 unit's 0.29 um Metal1 drain finger carried 46 mA/um.
     - minor
     - scripts/current_density.py: a quarter of the adiabatic melting density from 105 C over the HBM pulse, resistivity from the kit's maximum sheet resistance and thickness. Each layout script writes its worst figure per metal and cut (CELL.current). The drain finger is 0.58 um wide over the part nearest the drain band, where it carries more than 71% of the unit's current.
     - tests/test_current_density.py, test_drawn_current_within_budget over the four cells and the frame
     - Met: worst Metal1 32.8 mA/um (D1n drain finger) against 39.8, Metal2 and Metal3 38.0 against 48.8, TopMetal2 78.5 against 314 (clamp's VSS bar), Cont 0.95 mA a cut against 2.43, Via1 1.05 against 3.42, TopVia2 3.69 against 76.7 (frame's feed landing), all at 1.33 A
   * - H6
     - The merged netlists switch on the kit's pre_layout allowance where Magic writes 0.
     - minor
     - One setting, pre_layout=1, kept in scripts/merge_units.py with its reason (the gate's fringe and overlap capacitance, which Magic does not extract); ``make extracted PRE_LAYOUT=0`` gives the other for comparison.
     - padcap at typ_1p20V_27C each way, tests/test_merge_units.py
     - Done: 1419 fF at typical with pre_layout=1 (the product), 1175 fF with 0, each from one padcap run on its own merged netlist
   * - H7
     - The datasheet gave no supply ramp, and an RC clamp with a 2 us timer fires on a fast one.
     - minor
     - benches/powerup.sp bisects the ramp time from 0 to 1.32 V (nine runs between 10 ns and 10 us, off when the big device carries less than 100 uA), then runs a ramp ten times faster from a 0.5 Ohm source. The datasheet's operating conditions give the result.
     - ``signoff sim signoff/faiwick.toml powerup`` at typ_1p20V_27C and at fast_1p32V_105C_wcs in signoff/crossings.toml, outside CI's rows
     - Run on the extracted clamp with the new trigger: it stays off for ramps of 0.62 us or longer at typical and 1.53 us or longer at ff, 105 C, wcs. Ten times faster it fires and lets go: 226 mA at peak for 1.13 us (0.24 uC) at typical with VDD no lower than 1.087 V, and 330 mA for 1.14 us (0.35 uC) at ff with VDD no lower than 1.155 V. The power-up rows of case Q1 now hold the clamp's release in CI
   * - P1
     - The metal budget did not add up once the frame's metal was counted.
     - blocker
     - The specification's HBM rows and the frame's HBM row are the gates, the cell rows hold their share with their own metal in series, D1p and the clamp grew, and the PTP loop is summed from the generated file.
     - test_drawn_discharge_loop in tests/test_path_resistance.py; the rows of H1
     - Met: the PTP loop is 0.672 Ohm at 27 C against 0.7 Ohm. The clamp's bars are counted once (failure note "Clamp bars counted twice in the loop")
   * - P2
     - A forced-current frame row of 7.5 V could not pass, since the D1 and clamp rows already use all of it.
     - major
     - The frame's row is HBM PS at 2000 V on the frame alone, hv at most 8.0 V. The frame is one flat netlist, so scripts/frame_hbm.py gives each child its own side of the drawn paths before it runs the deck.
     - hbm_frame in signoff/pad_frame.toml, tests/test_frame_hbm.py
     - Met: 6.95 V at slow_1p08V_105C (``signoff run signoff/pad_frame.toml``)
   * - P3
     - The PTP deck builds its second pad without faiwick.sp, so elements only there would never reach it.
     - major
     - The feed and both D1 paths are in pad_network.sp, and the PTP deck carries the second pad's straps.
     - tests/test_path_elements.py, on each HBM deck's expanded netlist
     - Met: every element stands on every pad of each deck
   * - P4
     - A one-metal PAD strap fault would move nothing once the D1 row has margin.
     - major
     - The planted fault leaves pad_primary's rail spines on Metal2 alone (tests/faults/pad_primary_spine_metal2.patch, built by ``make layout``), which raises D1p's path by about 0.07 Ohm.
     - [[fault]] spine_metal2_d1_row in signoff/pad_primary.toml
     - Caught: with the patch the D1 row reads 5.02 V at slow_1p08V_105C against 5.0 V; without it 4.90 V. The fault clears the row by only 0.02 V
   * - P5
     - The current-density budget was too generous on Metal1, from a resistivity below the kit's.
     - major
     - Resistivity from the kit's maximum sheet resistance times thickness, averaged from 105 C to melting with the kit's temperature coefficient; current per shared drain finger.
     - tests/test_current_density.py (budgets by known answer)
     - Met: the Metal1 budget is 39.8 mA/um, and the widened drain finger reads 32.8 mA/um
   * - C5
     - TopMetal2 wider than 30 um needs slits, and no slit may lie on a capacitor. The clamp's bars are surrounded by its capacitors, so solid plates across them failed the kit's DRC (Slt.c, Slt.e1).
     - major
     - The straps cross the capacitors as strips of 29 um with no slits. VSS also crosses through the gap between two capacitor rows on three metals, and the plates away from the capacitors carry slits. The script checks Slt.c itself before it writes the GDS.
     - the kit's DRC in signoff/pad_frame.toml
     - Met
   * - C6
     - With the bond pad's load (Cw_pad, 202 fF) and the grown D1p at SUM, 2 of 40 transistor mismatch samples at ss_1p08V_m40C_bcs peaked 1.044 dB with CF at 0.70 pF.
     - major
     - CF went to 0.74 pF (cap_cmim 22.2 um square). It costs bandwidth at the slow corners, which still has 2.3 MHz of room.
     - the ac peaking row with 30 mismatch samples at ss_1p08V_m40C_bcs in signoff/crossings.toml; ``make monte-carlo``
     - Met: with the bond pad now at 147 fF (case S3), the 30 samples of the crossing row peak at 0.630 dB at most (``signoff run signoff/crossings.toml``), and the 100 unfitted samples of ``make monte-carlo`` at 0.584 dB; bandwidth 12.29 MHz worst over the four corners

The clamp in every state of the supply, and the frame's review
--------------------------------------------------------------

The drawn frame was measured on a clean clone, and a zap on a powered part was tried for the first time (S1 to S7). The plan for the clamp's supply states was then read by hand arithmetic (Q1 to Q5). Figures are from ``signoff sim`` of each bench over the four corners on the extracted core (the bias from its schematic) and from ``signoff run`` of the configuration named, unless the entry says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 20 14

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result now
   * - S1
     - On a working part the timer node sits at VDD, so the leaning first inverter fired near VDD 5.7 V and let go near 2 V: at 2000 V PS, typical, the big gate rose 14 times, the clamp let go 164 ns in with about 0.5 A flowing, and gate, lv and hv read 6.87, 6.43 and 10.24 V. At 500 V it did not fire at all at typical and fast.
     - major
     - A new trigger: a detector PMOS that sees VDD against a 0.5 us reference (one hv threshold, 0.4 to 0.7 V), a hold node that the detector charges within a nanosecond and that decays through 150 kOhm and 5 pF on its own, a second stage that either input pulls down, and a tracker that ties the reference to VDD while the clamp holds, through a gate that lags by 0.25 us. No path recharges the hold node, so the clamp cannot latch. Drawn in layout/clamp.py.
     - hbm_powered_ps and hbm_powered_nd in signoff/faiwick.toml at 500, 1000 and 2000 V; clamp.toml; the five unpowered rows in faiwick.toml and schematic.toml
     - Met at every corner and voltage: PS gate 3.03 V, lv 2.85 V, hv 6.84 V; ND gate 0.94 V, lv 2.84 V, hv 6.91 V; the big gate rises once and falls once in all 24 runs; the big device is under 10 uA within 2.75 us and OUT within 4 mV within 5.44 us (PS) and 4.22 us (ND). Clamp row 2.38 V; unpowered hv 6.95 V (PS), 7.01 V (ND), 7.00 V (PTP)
   * - S2
     - TopMetal2 plates of the frame had 2.5 to 3.6% of slits against the kit's 6% (Slt.i), a rule that signoff runs only on a finished tile.
     - major
     - Slits of 5 um at 13 um on every plate that holds a 30 um square, clear of MIM and TopVia2. scripts/rule_check.py measures every TopMetal2 plate wider than 35 um itself, with the bond pad's passivation opening exempt and listed, and each drawn cell has a row of at least 6%.
     - top_metal2_slit_density in the five cell configurations; tests/test_rule_check.py (an unslit 40 by 40 um plate must fail)
     - Met: the frame's plates read 9.86% (VSS), 9.86% (VDD) and 10.60% (PAD feed, opening exempt); the other cells have no such plate and print so, with 100%. Run alone on the new frame, the kit's density deck reports no Slt.i
   * - S3
     - The bond pad was drawn down to Metal1, which adds about 58 fF at PAD for nothing.
     - minor
     - The kit's default bondpad stack; Cw_pad from the ``make extracted`` that follows; CF revisited.
     - padcap, ``make extracted``, the peaking crossing with 30 samples and the bandwidth row
     - Done: the pad and its feed now add 147 fF (was 209 fF) and Cw_pad is 147 fF. CF stays at 0.74 pF: it gives 0.630 dB at the crossing and 12.29 MHz worst, where 0.70 pF gives 0.898 dB and 12.83 MHz, so 0.70 pF would trade the larger peaking margin for bandwidth that has 23% to spare
   * - S4
     - The path figures came from the scripts' constants, so a drawing that departed from them moved no row; the no-ties fault counted as caught only because its runs printed no value.
     - major
     - scripts/path_measure.py reads each strap's drawn width and length and each landing's cut count back from the written GDS; the scripts' constants are only the intent. scripts/rule_check.py prints a finite distance when a cell has no tie.
     - tests/test_path_measure.py (a narrowed strap raises its figure), the drift test of circuits/discharge_paths.sp, the faults in signoff/pad_primary.toml
     - Met: pad_primary reads back its old figures exactly; the clamp's sides move to 0.0558 and 0.0624 Ohm and the frame's feed to 0.0424 Ohm. The no-ties fault fails LU.b by its value (margin -123.76 um); the spine fault reads 5.0175 V against the 5.0 V D1 row
   * - S5
     - Figures in the documents did not match their runs (the frame row 6.97 V against 6.95 V, Cw_pad 202 against 208.6 fF).
     - minor
     - Every figure in the README, the datasheet and this table restated from the run named beside it.
     - this table, README.md and doc/datasheet.md against the last runs
     - Done for this round; the CI run's report is compared once more in the closing note
   * - S6
     - The model's Monte Carlo was compared with transistor samples on its own fitting seeds, and left out transimpedance.
     - major
     - ``make monte-carlo`` compares the model with 100 transistor samples of the ac and dc decks on seeds 10001 to 10100 (``signoff sim --seed 1``), fails on any overlap with the fitting seeds, and gives transimpedance and the sigma ratio in doc/monte_carlo.csv.
     - ``make monte-carlo``, tests/test_monte_carlo.py
     - Done. Sigma ratio, model over transistors, at slow_1p08V_m40C and ss_1p08V_m40C_bcs: bandwidth 1.11 and 1.11, peaking 1.45 and 1.37, offset 0.99 and 1.01, transimpedance 0.99 and 0.99. The transistors' own sigma moves by about 20% from one set of 100 seeds to another, so these ratios are good to about that
   * - S7
     - A clamp shared over the pad ring's buses reaches less far than before: PS fails at 0.5 Ohm of extra rail resistance and holds at 0.25 Ohm.
     - minor
     - The shared-clamp work budgets the bus against about 0.25 Ohm a rail.
     - hbm_shared rows of the shared-clamp work
     - Not run in this round; it belongs to the shared-clamp work, which has not been built
   * - Q1
     - A clamp with a hold path can park on during power-up, and no CI run powered up fast.
     - major
     - Power-up rows in CI. The hold cannot latch (S1), and the tracker's lagging gate keeps the detector from taking the climb out of the hold's sag for a new zap (failure note "Clamp parked half on").
     - fast_ramp in signoff/faiwick.toml: 0 to {vdd} in 1 us and 100 ns through 10 Ohm and 0.5 Ohm
     - Met: 20 us after the ramp the big device carries at most 0.0074 uA and VDD is within 0.004 mV of the level a 10 us ramp settles to. The 1 us ramps leave the clamp off; the 100 ns ramps fire it (39 mA at typical through 10 Ohm, 377 mA at fast_1p32V_m40C through 0.5 Ohm) and it lets go
   * - Q2
     - A trigger tuned to the 2000 V edge can miss a smaller zap and relax.
     - major
     - Powered rows at 500, 1000 and 2000 V; ``make powered-sweep`` from 250 to 2000 V; the detector tells a zap from a supply step by amplitude.
     - the powered rows; doc/powered_sweep.csv; supply_step in signoff/faiwick.toml
     - Met: one rise and one fall at every voltage from 250 to 2000 V in PS and ND at slow_1p08V_105C. A 200 mV step in 1 ns leaves the big device under 0.095 uA, and OUT is back within 4 mV in 82.7 ns (up) and 89.9 ns (down) at worst
   * - Q3
     - A powered ND bench hung from the tester ground leaves the part unpowered.
     - major
     - The supply between the pins, VREF and the photodiode on VSS; the deck fails unless VDD - VSS is within 10 mV of {vdd}, OUT is settled and the tester holds vesd within 1% at 4.9 us.
     - hbm_powered_nd
     - Met at the four corners. At ss, 1.32 V, 105 C, bcs (``make crossings``) the channel's own 1.03 mA through the supply's 10 Ohm puts VDD - VSS 10.35 mV below 1.32 V, so both powered decks stop there before the zap; the clamp plays no part in it
   * - Q4
     - One bus element cannot stand for two frame widths.
     - major
     - An element per frame width and pad_frame's crossing to the tap on each side.
     - the bus elements of the shared-clamp work
     - Not built in this round (shared-clamp work)
   * - Q5
     - The kit's slit rule cannot see a plate with no slits.
     - minor
     - Our own per-plate density (S2).
     - tests/test_rule_check.py: an unslit 40 by 40 um plate fails
     - Met
