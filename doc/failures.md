# Design failures

Each entry is a failure met while the channel was built, with its cause and the fix that was kept. The figures are from the runs made while the fix was found (`signoff sim` on the schematic or the extracted cells, and scratch decks), not from the sign-off run.

## Clamp

**Clamp fired on the 10 us supply ramp.** The first cut drew 5.8 mA at ff, 105 C, 1.32 V with wcs resistors and capacitors, with the big gate at 0.59 V. The timer lags VDD by 0.31 V on that ramp, and a chain of balanced inverters resolves while still below threshold, where the 5 mm device already conducts. Every stage now leans towards its idle state (N1 low, N2 high, big gate low) and a 12 kOhm rppd bleeds the big gate. The case gives well under 100 uA now.

**Skewed chain too slow for the first nanoseconds.** With the skew alone, PS at typical put 6.2 V on VDD, 8.5 V on D1n and 6.2 V on the input pair at 1.7 ns. The weak inverter-2 NMOS let N2 couple up through the large inverter-3 PMOS. Inverters 1 and 2 were made stronger and the inverter-3 PMOS grew to 1 mm.

**Speed-ups that broke something else.** A balanced inverter 1 brought the ramp failure back (3.3 mA). A diode level shift in inverter 1 slowed the trigger (ND lv 5.0 to 5.5 V). A hold capacitor on N2 made the ramp fail again, because N2 could no longer follow VDD. We kept a 10 pF kick capacitor from VDD to the big gate, which lifts it on a zap edge before the unpowered chain can act and moves it by only 20 mV on a 10 us ramp, and raised the decoupler from 40 to 60 pF (0.2 nC at 3.3 V needs at least 56 pF). ND lv went from 4.5 to 3.1 V.

**Clamp voltage over budget at slow and hot.** The clamp's own row (2.5 V across the rails at 1.33 A) read 2.51 V at slow_1p08V_105C on the schematic with 5 mm of big device. The device went to 5.6 mm (560 units), for 2.37 V there, which also lowers the PS hv figure from 7.04 to 6.91 V.

**Clamp relaxed on a zap to a powered part.** On a working part the timer node already sits at VDD, so the leaning first inverter fired only near VDD 5.7 V and let go near 2 V. A 2000 V PS zap at typical then gave about 14 rises of the big gate, a release 164 ns in with about 0.5 A still flowing, gate 6.87 V, lv 6.43 V and hv 10.24 V (the powered bench on the old clamp). At 500 V the old clamp did not fire at all at typical and fast, and the supply's 10 Ohm took the zap with VDD at 4.2 V. The trigger was redesigned: a detector that compares VDD with a 0.5 us reference through one hv PMOS threshold, a hold node that the detector sets and that then decays on its own, and a tracker that ties the reference to VDD while the clamp holds.

**Trigger tries that failed (scratch decks, schematic clamp).** A detector charging a 5 pF hold capacitor directly was 2 ns too slow: VDD reached 3.95 V and PAD 8.0 V in a powered PS zap at typical. Splitting it into a light detector node behind a resistor to the hold capacitor was fast, but once the clamp pulled VDD down the detector saw only 0.2 V, charged the hold node to 0.6 V and chattered. A regulating clamp with no hold (gate driven from VDD minus the reference) relaxed at 100 ns intervals in the zap's tail. A detector raised by a diode-connected PMOS (two thresholds) was slow again (VDD 3.35 to 3.70 V). A source follower to set the hold node charged it only to VDD minus a threshold, and released at 0.44 us with 500 V at slow and cold.

**Clamp parked half on after a fast power-up at ff, 105 C, wcs.** With the tracker gated straight from N2, a 100 ns ramp through 10 Ohm left the big device at 56 mA and VDD at 0.76 V for good. When the hold ended, VDD climbed from its sag back to 1.32 V within nanoseconds while the reference sat at the sag, and the detector, whose threshold is 0.4 V there, saw the 0.55 V climb as a new zap. The tracker's gate now lags N2 by 0.25 us (rhigh and cap_cmim), so the reference follows VDD through the release.

**The powered HBM rows zapped with a tenth of the charge at slow and cold.** The first powered decks charged the tester with an .ic from the operating point. At slow_1p08V_m40C the operating point failed every stepping method, and the fallback left the storage capacitor near 55 V of 500 V, with no error. The tester now has a charger (1 S to vzap until its relay closes), the decks give the operating point a first guess at the charge, and each deck fails unless the tester holds vesd within 1% at 4.9 us.

## Drawn metal in the ESD rows

**D1p over its row once the drawn path was in series.** With circuits/discharge_paths.sp in series, D1p read 5.24 V at 1.33 A at slow_1p08V_105C against its 5.0 V row (0.202 Ohm of drawn path at 27 C, 0.26 Ohm at 105 C). Lowering the path would have meant more PAD-side metal, and every PAD shape adds pad capacitance, so D1p grew by one column of units instead, to 1100 um. It now reads 4.90 V, and D1n, which stayed at 1000 um, 4.95 V.

**Clamp over its row with its bars counted.** Counting the clamp's TopMetal2 bars from the ports to the stripes raised its path from 0.094 to 0.125 Ohm, and with the path in series the clamp read 2.59 V against 2.5 V at slow_1p08V_105C (5.6 mm). The big device grew by two rows to 6.7 mm, which costs no pad capacitance. It reads 2.38 V with its path.

**Clamp bars counted twice in the loop.** The clamp's own figure runs along its bars from the port in their middle, and the pad frame's strap figure ran along the same bars from the cell's edge, where the straps really feed them. The PTP loop then read 0.697 Ohm against 0.7 Ohm. The frame now adds only the edge feed's excess over the clamp's own bar figure, and takes the VDD bar's first run on TopMetal2 alone, since the bar's three metals are tied only at the stripes. The loop reads 0.667 Ohm.

**Frame cut field against a child's (pad_frame).** After D1p grew, the frame's TopVia1 field over the VSS crossing came 0.26 um from the TopVia1 field of pad_primary's spine, 26 TV1.b errors. The frame's field now starts at the spine's edge.

**Slits against capacitors (pad_frame).** TopMetal2 wider than 30 um needs slits (Slt.c), and no slit may lie over a capacitor (Slt.e1). The clamp's bars are surrounded by its capacitors, so solid plates across them failed the kit's DRC. The straps cross the capacitors as 29 um strips, and the script checks Slt.c itself before it writes the GDS.

**Drain finger over the current budget (pad_primary).** A D1 unit's 0.29 um Metal1 drain finger carried 13.3 mA, 46 mA/um against our 39.8 mA/um. It is now 0.58 um wide over the part nearest the drain band, where it carries more than 71% of the unit's current, for 14 fF of PAD wiring instead of 63 fF for a finger doubled over its whole length.

## Pad network

**D1 split into wider fingers.** D1 as w=20u ng=4 (same total width) drops 0.7 V (nmos) and 1.3 V (pmos) more than w=10u ng=2 at ss and 105 C, and put PS hv at 8.24 V. D1 went back to two 5 um fingers a unit. Note that the split into m copies does not matter in the models, but the split into fingers does.

## Bias

**Narrow-width shift in the NMOS pair.** XN2 as one w=8u device against XN1 at w=2u set a current about 30% off the design, from narrow-width effects alone. XN2 is now four copies of the XN1 unit, and the rppd was retuned to 37.9 um.

**Start-up pull-up too strong.** The first pull-up (pmos w=0.3u l=10u, gate on VSS) drew 0.6 to 1.8 uA for good. It was first cut down with a stack of four small long devices.

**Floating nodes in that stack.** On a zap edge the models drove the inner nodes of the four-device stack to -12 to -16 V, so the unpowered channel read 12.6 to 16.6 V on an lv device in PS, ND and PTP. The edge is far shorter than the transit time of a 10 um channel, where the quasi-static model no longer holds, and the stack still reached -7 V with a 10 ns edge. The pull-up is now one w=0.15u l=10u device gated by NG, strongest while the core is off, and the bias devices see at most 2.4 V in every HBM mode.

**Measure window past the end of the run.** A `meas` whose window lies beyond the last time point returned 0 rather than failing. The startup bench checks the end time itself before it measures.

## OTA and TIA

**Wide single lv fingers.** The threshold of an lv PMOS rises with finger width in the models (about 0.55 V for a 40 um finger against 0.36 V at 10 um), so a wider pair needed more V_SG. Every wide device now uses 5 um fingers.

**Low OTA gain.** The first cut gave 51.7 dB, with the mirror at l=0.5u and M6 near triode. The mirror went to l=2u and M6 to l=0.7u, for 56 to 58 dB. A mirror at l=3u dropped the second pole from 137 to 112 MHz and was reverted to 2u.

**Second pole too close.** With a 36-unit second stage the second pole was only 1.26 f_u. It is now 45 units with 2.06 pF of Cc, for 2.2 f_u.

**Noise over budget.** The first noise result was 7.1 nA at slow_1p08V_105C, with gm1 of only 0.55 to 0.74 mS. The pair now carries 100 uA a side at 120 um, for 5.95 nA.

**Systematic offset.** A mirror too narrow for M6 gave -1.3 to -2.1 mV. The mirror width went to 20 um, for under 0.6 mV.

**Peaking past 1 dB in mismatch samples at a crossing.** With the bond pad's load (202 fF) and the grown D1p at SUM, 2 of 40 mismatch samples of the ac deck at ss, 1.08 V, -40 C, bcs peaked 1.044 dB with CF at 0.70 pF, though every locked corner met its row. CF went to 0.74 pF, for at most 0.72 dB in 40 samples there, at some cost in bandwidth at the slow corners (12.27 MHz worst now, against 10 MHz).

## Benches

**A search that never moved (power-up bench).** The first power-up deck searched for the fastest quiet ramp with `alterparam` and `reset` in a loop, and every run read 0.2 nA in the big device. `reset` drops the saved device current, so the vector was the device's last value alone, and the loop's vectors were lost each time a `tran` opened a new plot. The current is saved again after each reset and the search state is kept in variables.

**Operating point on a capacitor-only node.** A block deck with OUT held only by capacitors failed its operating point, and gmin stepping left OUT at VDD. The node got a DC path, and idle levels now come from settled transients.

**Deck starting with a model line.** ngspice reads the first line as the title, so a deck whose first line was a `.lib` silently lost its models. Every deck now starts with a title line.

**Missing probes read zero.** ngspice exits 0 on a missing `@device[param]`, and a measure on it reads 0. The powered, fast-ramp and power-up decks set a one-point placeholder, assign it from the probe, and quit with an error when it is shorter than the time vector.

**Post script rejected every unpowered run.** The first `--zap` option of scripts/hbm_post.py refused a zap before the run's first point, but a uic run starts just after 0, so every unpowered HBM post failed. The check is gone and a test covers a late first point.

## Layout

These were met while the four cells were drawn. Each was found by the kit's DRC deck, by LVS or by our own checks, and the fix is in the cell's script.

**Via fields that collide at a seam (pad_primary).** The cut arrays of a stripe and of the PAD strap or rail spine were centred separately and overlapped where the two metals abut, giving 704 errors each of V2.b, V3.b and V4.b. Cut arrays now stop 0.3 um short of every seam.

**DRC that never finished (pad_primary).** The maximal deck in flat mode ran for more than 15 minutes on the first pad_primary, because its V*.b1 check (0.29 um spacing inside arrays larger than 3 by 3) grows with the square of the field size. Vias are now placed in columns of three with a 0.32 um gap, and the cell checks in about 20 s.

**Notches at ring corners (every cell with a ring).** ptap1 and ntap1 stop their Metal1 short of their ends, so a side tap meeting an end tap leaves a 0.12 to 0.16 um notch (M1.b). A Metal1 frame or bar now covers each ring. Abutted taps also put their contact grids 0.165 um apart (Cnt.b) and left a 0.24 um pSD notch (pSD.b), so side taps now stop 0.4 um short of the end taps. The diffusion of a ring is closed across those gaps with plain Activ (and pSD on a p+ ring), which carries no contact and so meets neither rule.

**N-well too tight around a thick-oxide tap (clamp).** An ntap inside ThickGateOx needs 0.62 um of NWell around it, and the PCell draws 0.24 um (NW.e1). The well is drawn 0.62 um beyond the ring.

**Off-grid stripes (clamp).** A stripe pitch of (93.26 - 57) / 5 = 7.252 um put about 40,000 shapes on Metal5, the top metals and their vias off the 5 nm grid. Pitches and cut grids are now rounded to the grid.

**MIM too large for one device (clamp).** An 81.6 um square cap_cmim is 6659 um2, over the 5625 um2 that MIM.g allows. Each is drawn as two 40.8 by 81.6 um halves, which LVS adds by area, under one TopMetal1 plate (two plates 1.08 um apart broke TM1.b).

**Small metal pads and overlapping stacks (clamp, input pair).** Single-cut via stacks and gate contacts left Metal1, Metal2 and Metal3 pads under the minimum area (M1.d, M2.d, M3.d), and two stacks on N1 overlapped (V2.b). Gate contacts got a 0.46 by 0.21 um Metal1 pad, via stacks a Metal2 patch or a 2 by 2 stack, and one stack now serves both connections on N1.

**Terminals at the wrong ends (pad_secondary).** With an even segment count both free ends of the rsil PCell are at its bottom. The ports were first taken at the top, which shorted two segments and left LVS with three resistors. The terminals now sit at the bottom ends.

**via_stack refused its counts as text.** The shared PCell helper turned every parameter into a string, and the kit's via_stack compares its counts with integers. The helper now passes parameters as given.

**A tie block that other code needed (pad_primary).** The D1n tie ring first defined coordinates that later code used, so a copy without the ties would not run. The coordinates moved into the floor plan, so the ties are one block that can be left out on its own.

**A wide-metal check that saw nothing (rule script).** KLayout's shielded separation check returned no pair when the wide part of a line lay on its own line, so our Mn.e measurement first found nothing. Shielding is off in our check. The kit's own deck builds Mn.e the same way, and on a scratch layout of two Metal2 lines 0.8 um wide and 10 um long at 0.22 um it reported nothing, while our script reports -0.02 um. The kit's M3.b was found on the same layout, so the deck itself ran.

**Half a row missed (input pair bench).** Values made with `let` before the second `op` were lost when the second `op` opened a new plot. They are carried across with `set` as in the padcap bench.

**Two scripts loading the kit's PCells at once (planted fault).** signoff builds the copies for the three entries of the layout fault side by side, and the kit's PCell library writes its preprocessed modules under fixed names in the temporary folder, so one build removed another's file and stopped. Each load of the library now gets a temporary folder of its own. The drawn cells came out the same as before, compared shape by shape.

**A planted fault that LVS no longer caught (pad_primary).** With D1p's outer p+ ring on VSS_P, a copy of pad_primary without D1n's ties still passed LVS, because that ring ties the substrate, and D1n's body with it, to VSS_P. The kit's LU.b check and our own still failed it. The fault now leaves out every substrate tie of the cell, D1p's outer ring too, and all three entries catch it.

**Pad capacitance doubled by the straps (pad_primary).** The first pad_primary met its 0.1 Ohm path budget with PAD and rail stripes interleaved at close spacing on every metal from Metal2 to TopMetal2. Magic found 893 fF from PAD to the rails, so the channel read 1884 fF at typical against 950 fF on the schematic, with noise up from 5.95 to 6.90 nA. PAD and rail stripes now share only Metal2 and Metal3, with a 1.5 um gap, the PAD strap stays off the upper metals, and the rail spines alone use the top metals. The wiring fell to 358 fF and the channel to 1346 fF at typical. Each path now reads 0.19 Ohm, which the 0.7 Ohm loop allows.

**Frame's slits in narrow metal (pad_frame).** The first slit filler put slits wherever one fit, also in the 29 um strips and under the clamp's VSS bar, where none is needed. Once the path figures were measured from the drawn shapes, that added about 3 mOhm to the VSS strap. Slits now go only where the metal holds a 30 um square.

**Spine metals read back wrongly under a fault (pad_primary).** The first read-back of the drawn path counted the Metal3 stripes that cross the spine as spine metal, and under the spine fault it then asked for Via2 in series and stopped. The spine is now the port's metal plus the metals tied below it by cuts within the spine.

**Fault patches lost their context.** Turning `kit.write(layout, top)` into an assignment in layout/pad_primary.py broke `git apply` of the spine fault, because the line is in the patch's context; the line is back as it was. Later the CF comment in circuits/tia.sp was rewritten, and both circuit faults failed to apply in CI's run, which counts as an error. The two patches were made again from tia.sp as it reads now, and `signoff run signoff/faiwick.toml --only faults` catches both (22.98 kOhm of transimpedance at slow_1p08V_105C; 0 of 200 model samples).

**Trigger's first drawing (clamp).** With XI3N cut from eight units to one, the big gate's Metal2 band no longer reached the bleed resistor, and LVS found BG in two pieces. The three capacitors in the trigger's slot kept separate Metal5 bottom plates that touched no VSS, and the hold resistor's segments of 288/11 um were off the 5 nm grid. The band runs on to the bleed again, one Metal5 plate covers the slot, and the segments are 26.2 um (XRH is 288.2 um).

## Model

**OTA fit stuck with its zero on the wrong side.** Started with no zero, the least-squares fit of A(s) to a synthetic OTA with a left half-plane zero at 3 GHz stopped at an RMS log error of 1% and a zero at 6.6 GHz. The fit now starts from no zero and from a zero on each side of f_u and keeps the best, which recovers the synthetic OTA exactly (tests/test_model.py).

**OTA fit over the whole sweep.** Fitted from 100 Hz to 1 GHz, the two-pole form had an RMS log error of 12 to 16% at the four corners, almost all of it above 300 MHz where further poles take over, and it put the gain 6% low at the loop's crossing. The fit now stops where the gain falls to 0.1, for 1.9 to 2.9%, and the zero comes out in the right half-plane as a stand-in for the poles beyond p2. The bandwidth error went from 0.4 to 1.5% to 1.5 to 1.8% with that change, every corner low. The remaining 2% was not traced further.
