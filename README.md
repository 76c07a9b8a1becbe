# Faiwick

Faiwick is a protected photodiode transimpedance channel for the optical sensing pin of a microcontroller, on IHP SG13G2. It holds the pad at 0.35 V, turns 0 to 20 uA of photocurrent from a 2 pF photodiode into 0.35 to 0.75 V for the on-chip ADC with 20 kOhm of transimpedance over more than 10 MHz, and carries its own input ESD network from bond pad to ADC input.

The protection does not rely on a grounded-gate NMOS and junction breakdown. Drain-junction diodes of sg13_hv MOS (D1) take the zap from the pad to both rails, and an RC-triggered clamp on a 6.7 mm sg13_hv NMOS carries it between the rails in channel conduction. The clamp's trigger fires on a zap from any state of the supply, powered or not, and holds for a set time after the last detection, so a zap on a working part is clamped once and released once. An rsil series resistor with a small secondary pair (D2) guards the input-pair gate. Every circuit is hand-written SPICE on the kit's devices.

## Block diagram

```
          VDD pin                                      0.5 Ohm bus
  VDD ──────┬──────────┬─────────────────────────────/\/\──── VDD_T ──┬──────────┬─────────┐
            │          │                                              │          │         │
           D1p       clamp                                           D2p       bias ─PB─┐  │
            │    (timer, 3 hv inverters,          0.5 Ohm line        │                 │  │
  PAD ──────┼──── 6.7 mm NMOS, decoupler) ───────/\/\──── SUM ──RS──GATE ──────(-) OTA ─┴──┼── OUT
 (photodiode│          │                                   │          │   VREF ─RC─(+)     │  (2 pF)
  2 pF)    D1n         │                                   │         D2n                   │
            │          │                                   └───── RF ∥ CF ─────────────────┘
  VSS ──────┴──────────┴─────────────────────────────/\/\──── VSS_T ──┴────────────────────
          VSS pin                                      0.5 Ohm bus
```

RF and CF return to SUM, the pad side of RS, so RS meets only the input-pair gate and adds no pole to the loop.

| block | ports | contents | drawn |
|---|---|---|---|
| faiwick | PAD OUT VREF VDD VSS | top level: the blocks, the pad line and rail buses, estimated wire loads between blocks | no |
| pad_network | PAD SUM GATE VDD_P VSS_P VDD_T VSS_T | parent of pad_primary and pad_secondary, with the bond-pad feed and D1 paths | no |
| pad_frame | PAD VDD VSS | the kit's bond pad, pad_primary and the clamp with the straps between them | yes, from the two drawn cells |
| pad_primary | PAD VDD_P VSS_P | D1n (1000 um) and D1p (1100 um) at the bond pad, in double rings | yes |
| pad_secondary | SUM GATE VDD_T VSS_T | RS (rsil, 1.5 kOhm), D2n and D2p (60 um each) in double rings, beside the TIA | yes |
| clamp | VDD VSS | 0.5 us reference, sg13_hv detector, self-timed hold node and tracker, 1 mm driver, 6.7 mm sg13_hv NMOS, 60 pF decoupler, 10 pF kick capacitor | yes |
| tia | SUM GATE VREF OUT PB VDD VSS | OTA, RF 19.9 kOhm (rppd), CF 0.74 pF (cap_cmim), 100 kOhm and 10 pF filter on VREF | no |
| ota | INP INN OUT PB VDD VSS | two-stage Miller OTA, PMOS input pair, 0.65 mA at typical | no |
| ota_input_pair | INP INN TAIL DP DN WELL | matched sg13_lv PMOS pair, 120 um each | yes |
| bias | PB VDD VSS | constant-gm beta multiplier on rppd with start-up, 10 uA per PB unit at typical | no |

The pad network is two cells because a drawn cell can hold only one substrate net: D1n is tied to VSS_P at the bond pad, D2n to VSS_T beside the TIA. Circuits are in circuits/, one block a file. Benches are plain ngspice decks in benches/, and scripts/hbm_post.py finds the largest device and gate voltages of each HBM run. model/ holds a small-signal model of the channel in Python (model/faiwick.py) and the bench that fits it to block runs at each corner and checks it against the transistors (model/bench.py, the `model` bench of signoff/faiwick.toml).

## Layout

The four drawn cells and the pad frame are placed by short KLayout scripts in layout/, one a cell, from the kit's PCells (nmosHV, pmosHV, pmos, rsil, rppd, cmim, ptap1, ntap1, bondpad) in regular arrays with straight straps. `make layout` writes build/gds/CELL.gds and the pictures below. Each script also counts the resistance of its discharge path with its temperature coefficient (the straps' squares and every contact and via at Magic's worst values) and the worst current density of each metal and cut, and writes them beside the GDS (CELL.path, CELL.current). Sizes and path figures are from `make layout`, wiring from the merge step of `make extracted`, and the rows from `signoff run signoff/CELL.toml`, each on the cell's extraction with its own drawn path in series.

| cell | size | own row, worst of three corners | wiring | discharge path at 27 C |
|---|---|---|---|---|
| pad_primary | 117.5 x 85.2 um | D1 drop at 1.33 A: 4.90 V (D1p) and 4.95 V (D1n), at most 5.0 V | 597 fF | PAD to VDD_P 0.2025 Ohm, VSS_P to PAD 0.1987 Ohm |
| pad_secondary | 55.2 x 55.3 um | gate past a rail at 3 mA: 0.97 V, at most 1.0 V | 160 fF | |
| clamp | 264.7 x 316.4 um | rails at 1.33 A: 2.38 V, at most 2.5 V | 3302 fF | VDD side 0.0558 Ohm, VSS side 0.0624 Ohm |
| ota_input_pair | 34.1 x 16.9 um | offset sigma of the pair, 30 samples: 0.34 mV, at most 1.0 mV | 83 fF | |
| pad_frame | 464.9 x 316.4 um | HBM PS at 2000 V on the frame alone: 6.95 V on hv, at most 8.0 V | 147 fF at PAD beyond pad_primary's | feed 0.0424 Ohm, VDD strap 0.0296 Ohm, VSS strap 0.0384 Ohm |

D1p is 1100 um (11 columns of 10 units) and D1n 1000 um. With the drawn path in series D1p read 5.24 V at 1000 um, and lowering its path would have taken more PAD-side metal, so it grew by one column. The clamp's big device is 6.7 mm (12 rows of 56 units), up from 5.6 mm, for the same reason. It costs no pad capacitance.

Every device tied to a pad has the double ring of the kit's latch-up guidelines. D1n and D2n sit in a p+ ring on their substrate net inside an n-well ring on their cell's VDD net, and D1p and D2p have an n+ ring inside their well and a p+ ring on the substrate net outside it. The kit's taps cannot abut at a corner, so plain Activ (under pSD on a p+ ring) closes the diffusion there. The outer rings are tied across the cell: in pad_primary by bars along the top and bottom on Metal4 (VDD_P) and Metal5 (VSS_P), in pad_secondary by a Metal3 and a Metal2 run on the right. These rings add 8 fF of PAD wiring to pad_primary and 13 fF of wiring to pad_secondary. The big clamp device and the input pair keep their single rings, and the big arrays carry tie strips so that no N+ lies far from a substrate tie. The input pair is common-centroid (ABBA over BAAB) with a dummy finger at each end of each row.

### Pad frame

The pad frame is the pad structure as it will sit on the chip: the kit's 80 um bond pad, pad_primary turned on its side and the clamp. It draws the feed from the bond pad on TopMetal2 to the middle of the PAD strap, down a via stack along the strap, and the straps from pad_primary's spines to the clamp on TopMetal2 and TopMetal1. The supply ports VDD and VSS sit on the clamp's own ports, where the supply pins' lines arrive. TopMetal2 wider than 30 um needs slits, and no slit may lie over a capacitor, while the clamp's bars are surrounded by its capacitors, so the straps cross them as strips of 29 um. Every plate that holds a 30 um square carries 5 um slits at 13 um, which gives 9.86% on the VDD and VSS plates and 10.60% on the PAD feed (its bond pad opening exempt), against the kit's 6%. The kit's density deck counts slits only on plates that already have some, so scripts/rule_check.py measures every TopMetal2 plate wider than 35 um itself, and each cell's configuration has a row on its worst plate; a cell with no such plate says so and reads 100%. The frame signs off flat in signoff/pad_frame.toml (DRC, LVS, our merge script over the whole frame, the rule rows), and its row runs HBM PS at 2000 V on the frame's own extraction with every drawn path in: scripts/frame_hbm.py gives each child its own side of the path elements before it runs the deck, because the flat netlist joins the children's rails.

The bond pad is the kit's bondpad PCell with its default metal stack (Metal3 to TopMetal2). With its feed it adds 147 fF at PAD (`make extracted`, the frame's PAD wiring of 544.8 fF less pad_primary's 397.5 fF). The locked pad capacitance row counts only what the protection adds, so this stays out of padcap and sits in faiwick.sp as the bond pad's wire load (Cw_pad, 147 fF).

### Drawn resistance

`make layout` gathers every path figure into circuits/discharge_paths.sp (generated, committed): one resistance at 27 C and one temperature coefficient for each element. The figures are measured on the written GDS (scripts/path_measure.py): each strap's drawn width and length, its slits, and each landing's cut count, so a drawing that departs from its script's constants moves the rows. A test narrows pad_primary's VDD_P spine by a third and finds its figure up by 12/8. The parents put each element in series where it lies: pad_network.sp the bond-pad feed and both D1 paths, faiwick.sp the frame's straps and the clamp's two sides, the PTP deck its second pad's straps. The cell benches (d1_drop, clamp_hold) put their own cell's path in series, and the frame's row all of them. Every deck that uses these includes the file, so a missing element stops ngspice. A test finds every element on every pad of each HBM deck's expanded netlist, and another fails when the committed file differs from what `make layout` writes.

| element | Ohm at 27 C | ppm/K | from |
|---|---|---|---|
| feed | 0.0424 | 3713 | bond pad to the middle of the PAD strap (pad_frame) |
| pad_to_vdd | 0.2025 | 3492 | PAD strap through D1p to the VDD_P port (pad_primary) |
| vss_to_pad | 0.1987 | 3490 | VSS_P port through D1n to the PAD strap (pad_primary) |
| vdd_strap | 0.0296 | 3800 | VDD_P spine to the clamp's VDD bar (pad_frame) |
| vss_strap | 0.0384 | 3800 | VSS_P spine to the clamp's VSS bar (pad_frame) |
| clamp_vdd | 0.0558 | 3655 | VDD port to the big device (clamp) |
| clamp_vss | 0.0624 | 3665 | big device to the VSS port (clamp) |

The path figures count the farthest unit of each strap, which sees half the strap's end-to-end drop, and the run beyond an array, which carries its whole current. The clamp's own figure runs along its bars from the ports in their middle, and the frame adds only the excess of its edge feed over that. Each element takes the kit's temperature coefficient of its metal, combined by resistance in series and by conductance side by side, which is exact to first order. The kit gives none for contacts and vias, so a cut takes its upper metal's. The longest HBM loop (PTP: both pads' feeds and D1 paths, both straps and the clamp) is 0.672 Ohm against our 0.7 Ohm at 27 C. The pad_primary straps trade resistance for capacitance: PAD and rail metals share only Metal2 and Metal3, so each path is 0.20 Ohm rather than 0.09 Ohm, and the PAD wiring is about 400 fF rather than 893 fF.

A planted fault (tests/faults/pad_primary_spine_metal2.patch) leaves pad_primary's rail spines on Metal2 alone. `make layout` then measures D1p's path at 0.2721 Ohm instead of 0.2025 Ohm, and the D1 row reads 5.0175 V at slow_1p08V_105C, so the D1 row must fail.

### Current density

The kit gives only DC current limits, which do not fit a 150 ns pulse, so the discharge path is held to our own budget: a quarter of the density that heats a line adiabatically from 105 C to its melting point (660 C) within the HBM pulse, whose I^2 integral equals its peak's over 75 ns (scripts/current_density.py). Each metal's resistivity is its maximum sheet resistance times its thickness, averaged over that range with the kit's temperature coefficient. A cut gets its drawn area at Metal1's density, the lowest of the stack, shared evenly over the cuts of one landing. The cells carrying the zap are judged at its 1.33 A peak and pad_secondary at the 3 mA that RS lets through D2 (the d2_clamp row's current). The input pair carries no discharge current. A finger carries at any point the current of the contacts beyond it, and metals tied along a run share its current by conductance. The frame takes the whole peak through the narrowest piece of each strap, which reads high. A test holds every figure within its budget.

| layer | budget | pad_primary | pad_secondary | clamp | pad_frame |
|---|---|---|---|---|---|
| Metal1 | 39.8 mA/um | 32.8 (D1n drain finger, narrow part) | 3.6 | 6.8 (drain strip) | |
| Metal2, Metal3 | 48.8 mA/um | 38.0 (D1n drain stripe) | 3.0 | 2.9 | |
| Metal4, Metal5 | 48.8 mA/um | 6.2 | | 4.5 | |
| TopMetal1 | 215 mA/um | 55.4 (spine at its port) | | 22.1 | |
| TopMetal2 | 314 mA/um | | | 78.5 (VSS bar at its port) | 52.4 (VDD strip) |
| Cont | 2.43 mA a cut | 0.95 (D1n drain) | 0.26 | 0.14 | |
| Via1 | 3.42 mA a cut | 1.05 (D1p drain) | 0.20 | 0.40 | |
| Via2 to Via4 | 3.42 mA a cut | 0.42 | | 0.45 | 0.34 (feed landing) |
| TopVia1 | 16.7 mA a cut | 1.03 | | 0.40 | 1.44 (feed landing) |
| TopVia2 | 76.7 mA a cut | | | 2.35 | 3.69 (feed landing) |

A D1 unit's two channels share one drain finger, which carries the unit's 13.3 mA. At the 0.29 um that fits between the gates that is 46 mA/um, so the finger is 0.58 um wide, overlapping the gates, from 3.5 um on, beyond 71% of its contacts. That costs 14 fF of PAD wiring, against 63 fF for a finger doubled over its whole length. No second metal fits over the finger, because the rail stripes cover the rows on Metal2 and Metal3.

### Clamp

The clamp must fire on a zap whatever state the supply is in, hold while the tester's charge is spent, and never fire on a supply ramp or step. Its trigger compares VDD with a reference RC that follows VDD through 198 kOhm and 2.25 pF (0.45 us). A detector PMOS (XDP) with its gate on RC pulls the light node HF up once VDD rises a threshold above RC, about 0.4 V at ff and 105 C and 0.7 V at ss and -40 C. A 10 us ramp lags RC by only 0.07 V and a 200 mV step is below the threshold, while a zap lifts VDD by volts within a nanosecond. HF sets the hold node K through an inverter and XSET within a nanosecond, and K then decays through 150 kOhm and 5 pF on its own. Either HF or K pulls N2 down and the 1 mm driver lifts the big gate BG. Nothing recharges K but the detector, so the clamp cannot latch: it lets go 1.4 to 2.8 us after the zap on a powered part, whatever VDD does meanwhile.

While the clamp holds, the tracker XTP ties RC to VDD, so the detector looks only for a new rise. On a working part the hold pulls VDD down through the supply's 10 Ohm to about 0.8 V, and at the release VDD climbs back within nanoseconds. The tracker's gate lags N2 by 0.23 us (100 kOhm of rhigh and 2.25 pF), so RC follows that climb and the detector does not take it for a new zap. Without the lag, the clamp parked half on after a fast power-up at ff and 105 C (doc/failures.md). The kick capacitor and the bleed resistor on BG are as before: the kick turns the big device on in the first nanosecond of a zap, before the chain acts.

The trigger's devices sit left of the big array: XDP, XSET and XTP in one row of the driver's n-well, XI1P and XP2 above them, and XI1N, XN2A and XN2B in the driver's NMOS row. Each net runs on one Metal3 line over its devices. The hold resistor stands beside the reference resistor, RF and RTG (rhigh) lie under the VSS bar's Metal5, and the reference, hold and tracker capacitors share one capacitor slot, with K rising on TopMetal1 between two of them.

### Sign-off of the drawn cells

Each cell signs off in its own configuration (signoff/CELL.toml): the kit's KLayout DRC deck, LVS, extraction of capacitance, its own row, and our own rule measurement. Magic extracts each PCell finger by finger, which in the kit's models drops 0.6 to 0.8 V less at 1.33 A than the drawn unit, so scripts/merge_units.py merges the fingers (and series resistor segments) back into the schematic's units and keeps Magic's capacitors, and every configuration simulates that netlist (`make extracted`).

The merged MOS units carry the kit's pre_layout=1, where Magic's own device lines say 0. With 1 the models add the gate's fringe and overlap capacitance to its own contacts, which Magic does not extract, so this keeps the larger and more complete figure. `make extracted PRE_LAYOUT=0` gives the other setting for comparison (see Results).

scripts/rule_check.py measures three of the kit's rules on the drawn cells: LU.a (every P+ in an n-well within 20 um of an N+ tie in the same well), LU.b (every N+ outside a well within 20 um of a substrate tie) and the spacing beside wide metal. The worst LU.a distance is 18.1 um (D1p, in pad_primary and the frame), the worst LU.b distance 5.8 um (pad_primary and the frame), and the smallest wide-metal margins are 0.02 um (M1.e in the pad cells and the frame) and 0.06 um (Mn.e in the clamp and the frame), each from `signoff run` of the cell's configuration. When a cell has no substrate tie at all, the script reads the distance as the cell's own diagonal (at least 40 um), so a cell with no ties fails its row by a value. On a scratch layout of two Metal2 lines 0.8 um wide at 0.22 um the kit's own deck reported no Mn.e error, so these rows are the only check of that rule here. A planted fault (tests/faults/pad_primary_no_ties.patch) leaves out every substrate tie of pad_primary, D1n's ring and strips and D1p's outer p+ ring, and must fail the kit's DRC, LVS and our LU.b row.

![pad_primary](doc/layout_pad_primary.png) ![pad_secondary](doc/layout_pad_secondary.png)
![clamp](doc/layout_clamp.png) ![ota_input_pair](doc/layout_ota_input_pair.png)
![pad_frame](doc/layout_pad_frame.png)

## Results

The extracted core has the four drawn cells from their merged extraction and the bias from its schematic. Each figure is the worst case over the four corners (typ_1p20V_27C, slow_1p08V_105C, slow_1p08V_m40C, fast_1p32V_m40C) unless the row is judged at fewer. The model rows come from the model bench on the extracted core.

| row | limit | schematic | extracted core | worst corner | status |
|---|---|---|---|---|---|
| channel_typical (whole channel from power-up) | 17.6 to 22.4 kOhm | 19.87 kOhm | 19.87 kOhm | typ_1p20V_27C | met |
| channel, every corner | 17.6 to 22.4 kOhm | 17.73 to 22.17 kOhm | 17.73 to 22.17 kOhm | fast_1p32V_m40C, slow_1p08V_105C | met |
| transimpedance at 100 kHz | 17.6 to 22.4 kOhm | 17.73 kOhm | 17.73 kOhm | fast_1p32V_m40C | met |
| bandwidth | at least 10 MHz | 12.27 MHz | 12.29 MHz | slow_1p08V_m40C | met |
| peaking | at most 1 dB | 0.0003 dB | 0.118 dB | fast_1p32V_m40C | met |
| phase margin, 0 and 20 uA | at least 45 deg | 57.1 deg | 55.0 deg | slow_1p08V_105C | met |
| input noise, 1 kHz to 10 MHz (.noise estimate) | at most 8 nA rms | 6.13 nA | 6.57 nA | slow_1p08V_105C | met |
| supply current | at most 2.5 mA | 0.673 mA | 0.673 mA | typ_1p20V_27C | met |
| output offset, 30 mismatch samples | within 30 mV | 1.38 mV | -1.88 mV | typ_1p20V_27C | met |
| pad capacitance, bond pad not counted | at most 200 fF | 1008 fF | 1446 fF (1419 fF typical) | slow_1p08V_105C | out of reach, pending |
| pad capacitance, stretch | at most 120 fF | 1008 fF | 1446 fF | slow_1p08V_105C | missed (stretch) |
| protection leakage at 1.32 V, 105 C | at most 2 uA | 0.29 uA | 0.29 uA | fast_1p32V_m40C at 105 C | met |
| clamp current on a 10 us ramp to 1.32 V | at most 100 uA | 3.54 uA | 3.65 uA | slow_1p08V_m40C | met |
| clamp ramp at ff, 105 C, wcs passives (signoff/crossings.toml) | at most 100 uA | not rerun | 4.44 uA | fast_1p32V_105C_wcs | met |
| peaking of 30 mismatch samples at ss, 1.08 V, -40 C, bcs (signoff/crossings.toml) | at most 1 dB | | 0.630 dB | ss_1p08V_m40C_bcs | met |
| bias start-up, 1 and 100 us ramps | 0.95 to 1.05 | | 1.00 | every corner | met |
| HBM 2000 V, gate after 10 ns (PS, NS, PD, ND, PTP) | below 4.0 V | 3.13 V (PS) | 3.13 V (PS) | slow_1p08V_105C | met |
| HBM 2000 V, any sg13_lv device | below 5.0 V | 2.97 V (PS) | 2.97 V (PS) | slow_1p08V_105C | met |
| HBM 2000 V, any sg13_hv device | below 8.0 V | 7.01 V (ND) | 7.01 V (ND) | slow_1p08V_105C | met |
| HBM 2000 V PS on the pad frame alone, hv (signoff/pad_frame.toml) | below 8.0 V | | 6.95 V | slow_1p08V_105C | met |
| HBM 4000 V, gate (stretch) | below 4.0 V | not run | 4.33 V (PS) | slow_1p08V_105C | missed in PS and PTP (stretch) |
| HBM 4000 V, sg13_hv (stretch) | below 8.0 V | not run | 11.66 V (PS) | slow_1p08V_105C | missed in PS, PD, ND and PTP (stretch) |
| powered HBM, 500 to 2000 V, gate after 10 ns (own row) | below 4.0 V | not run | 3.03 V (PS, 2000 V) | slow_1p08V_105C | met |
| powered HBM, any sg13_lv device (own row) | at most 5.0 V | not run | 2.85 V (PS) | fast_1p32V_m40C | met |
| powered HBM, any sg13_hv device (own row) | at most 8.0 V | not run | 6.91 V (ND) | slow_1p08V_105C | met |
| powered HBM, rises and falls of the big gate (own row) | exactly 1 each | not run | 1 and 1 in all 24 runs | every corner | met |
| powered HBM, big device under 10 uA after the zap (own row) | within 20 us | not run | 2.75 us | slow_1p08V_m40C | met |
| powered HBM, OUT within 4 mV after the zap (own row) | within 20 us | not run | 5.44 us (PS) | slow_1p08V_m40C | met |
| power-up in 1 us and 100 ns, through 10 and 0.5 Ohm: big device at 20 us (own rows) | under 10 uA | not run | 0.0074 uA | slow_1p08V_105C | met |
| power-up: VDD at 20 us against a 10 us ramp's level (own rows) | within 10 mV | not run | 0.004 mV | typ_1p20V_27C | met |
| 200 mV supply step in 1 ns: big device (own row) | under 100 uA | not run | 0.095 uA | slow_1p08V_105C | met |
| 200 mV supply step: OUT within 4 mV, up and down (own rows) | within 200 ns | not run | 82.7 and 89.9 ns | slow_1p08V_105C, slow_1p08V_m40C | met |
| model bandwidth against the ac deck | at most 10 % | | 1.71 % (model 14.78, ac 15.04 MHz) | typ_1p20V_27C | met |
| model Monte Carlo, 200 mismatch draws | at least 196 of 200 | | 200 of 200 at every corner and at ss_1p08V_m40C_bcs | every corner | met |

Every ESD row above runs with the drawn discharge paths in series (see Drawn resistance). The extracted figures are from `signoff sim` of each bench over the four corners on the extracted core; CI's `signoff run` judges the same benches. The HBM figures on the schematic are from `signoff run signoff/schematic.toml`, the others from `signoff sim signoff/faiwick.toml BENCH --schematic`; the schematic start-up figure was not rerun in this round. Rows marked own row are ours, in signoff/faiwick.toml beside the locked rows. CF is 0.74 pF, raised from 0.70 pF when 2 of 40 mismatch samples peaked 1.04 dB at ss, 1.08 V, -40 C, bcs (doc/failures.md). With the bond pad now at 147 fF, 0.70 pF would peak 0.90 dB there against 0.63 dB with 0.74 pF, so CF stays.

The pad capacitance depends on the kit's pre_layout flag in the merged netlists: 1419 fF at typical with pre_layout=1, as signed off, and 1175 fF with 0 (`make extracted PRE_LAYOUT=0`, one padcap run each). The bond pad's 147 fF with its feed is not in either.

signoff labels a run "schematic" whenever a block in it is schematic, so the channel's runs read so because of the bias, while the four drawn cells come from their extraction.

The open items, with their reasons, are in signoff/pending, which CI prints. The pad capacitance is the known conflict of this design. In the kit's models only the channel of an hv MOS can carry the zap, and about 1 mm of it per device is needed to keep every hv device under 8.0 V at 2000 V, which adds about 950 fF of D1 alone on the schematic. Three attempts to lower it are recorded in doc/attempts/: gate-driven primaries reach 629 fF with 600 um a device, a 10 mm clamp 709 fF with 700 um, both on the schematic; neither meets 200 fF, and neither is in the product.

Each block's shortest bench was also run at the crossings of the ranges that the corners do not reach (ss and ff at 1.08 V with bcs and wcs passives, ss at 105 C and 1.32 V with bcs), on the extracted core, by `make crossings`. doc/crossings.md holds the result: every row is met there except the pad capacitance, and the lowest phase margin is 50.8 deg (ff, 1.08 V, 105 C, bcs). At ss, 1.32 V, 105 C, bcs the powered HBM decks stop before the zap, because the channel's own current through the supply's 10 Ohm leaves VDD - VSS 10.35 mV below 1.32 V, outside the 10 mV that the decks require; the clamp plays no part in it, and the case is listed, not mended. signoff/crossings.toml, which CI runs, gates three of them: the clamp on a 10 us ramp at ff, 105 C, 1.32 V with wcs passives, and at ss, 1.08 V, -40 C with bcs passives the peaking of 30 mismatch samples and the model's Monte Carlo.

![Transimpedance at the corners](doc/transimpedance.png) ![HBM PS at 2000 V](doc/hbm_ps_typ.png)

The plots are generated by `make plots` (scripts/plot_curves.py) from `signoff sim` runs on the extracted core, the transimpedance with the model's curves beside the transistors'. doc/datasheet.md gathers the channel's figures, its ESD table, overload and recovery, the model and its Monte Carlo.

## Use

We need ngspice, Magic, Netgen, KLayout with a Python that has its klayout module in $PYTHON_EXE, the IHP SG13G2 kit under $PDK_ROOT, Python 3 with venv, and `signoff`, the project's sign-off tool. Only a final line of SIGNOFF PASS from `signoff` is signed off; SIGNOFF OPEN means that every failing item stands in signoff/pending.

Set up and run the main job (the drawn cells built and extracted, then the whole channel from power-up at typical, printing its figures):

    make setup
    make sim

Run the tests (the drawn cells built and extracted, pytest, then `signoff run` on every configuration in signoff/, then the open items):

    make test

While working, one bench at one corner: `signoff sim signoff/faiwick.toml BENCH --corner typ_1p20V_27C`. Outside CI: `make crossings` reruns the crossings into doc/crossings.md; `make monte-carlo` runs the model's 200 draws beside 100 mismatch samples of the ac and dc decks on seeds the model was not fitted to, at slow_1p08V_m40C and at ss, 1.08 V, -40 C, bcs, into doc/monte_carlo.csv and doc/monte_carlo.png; `make powered-sweep` runs the powered PS and ND benches from 250 to 2000 V at slow_1p08V_105C into doc/powered_sweep.csv; `make plots` remakes the datasheet's plots; `make extracted PRE_LAYOUT=0` merges the drawn cells with the kit's pre_layout flag off, for comparison only; and `signoff sim signoff/faiwick.toml powerup --corner typ_1p20V_27C` (or `signoff sim signoff/crossings.toml powerup --corner fast_1p32V_105C_wcs`) finds the fastest supply ramp that leaves the clamp off and what a ten times faster one draws.

Further documents: doc/datasheet.md (the channel's datasheet), doc/design_review.rst (faults found in the plan and the runs that cover them), doc/failures.md (design failures met on the way), doc/crossings.md and doc/attempts/ (the pad capacitance attempts).
