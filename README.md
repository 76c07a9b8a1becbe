# Faiwick

Faiwick is a protected photodiode transimpedance channel for the optical sensing pin of a microcontroller, on IHP SG13G2. It holds the pad at 0.35 V, turns 0 to 20 uA of photocurrent from a 2 pF photodiode into 0.35 to 0.75 V for the on-chip ADC with 20 kOhm of transimpedance over more than 10 MHz, and carries its own input ESD network from bond pad to ADC input.

The protection does not rely on a grounded-gate NMOS and junction breakdown. Drain-junction diodes of sg13_hv MOS (D1) take the zap from the pad to both rails, and an RC-triggered clamp on a 5 mm sg13_hv NMOS carries it between the rails in channel conduction. An rsil series resistor with a small secondary pair (D2) guards the input-pair gate. Every circuit is hand-written SPICE on the kit's devices.

## Block diagram

```
          VDD pin                                      0.5 Ohm bus
  VDD ──────┬──────────┬─────────────────────────────/\/\──── VDD_T ──┬──────────┬─────────┐
            │          │                                              │          │         │
           D1p       clamp                                           D2p       bias ─PB─┐  │
            │    (timer, 3 hv inverters,          0.5 Ohm line        │                 │  │
  PAD ──────┼──── 5 mm NMOS, decoupler) ─────────/\/\──── SUM ──RS──GATE ──────(-) OTA ─┴──┼── OUT
 (photodiode│          │                                   │          │   VREF ─RC─(+)     │  (2 pF)
  2 pF)    D1n         │                                   │         D2n                   │
            │          │                                   └───── RF ∥ CF ─────────────────┘
  VSS ──────┴──────────┴─────────────────────────────/\/\──── VSS_T ──┴────────────────────
          VSS pin                                      0.5 Ohm bus
```

RF and CF return to SUM, the pad side of RS, so RS meets only the input-pair gate and adds no pole to the loop.

| block | ports | contents |
|---|---|---|
| faiwick | PAD OUT VREF VDD VSS | top level: the blocks, the pad line and rail buses, estimated wire loads |
| pad_network | PAD SUM GATE VDD_P VSS_P VDD_T VSS_T | D1n and D1p (1000 um each), RS (rsil, 1.5 kOhm), D2n and D2p (60 um each) |
| clamp | VDD VSS | 2 us rppd and cap_cmim timer, three sg13_hv inverters, 5 mm sg13_hv NMOS, 60 pF decoupler, 10 pF kick capacitor |
| tia | SUM GATE VREF OUT PB VDD VSS | OTA, RF 19.9 kOhm (rppd), CF 0.70 pF (cap_cmim), 100 kOhm and 10 pF filter on VREF |
| ota | INP INN OUT PB VDD VSS | two-stage Miller OTA, PMOS input pair, 0.65 mA at typical |
| ota_input_pair | INP INN TAIL DP DN WELL | matched sg13_lv PMOS pair, 120 um each |
| bias | PB VDD VSS | constant-gm beta multiplier on rppd with start-up, 10 uA per PB unit at typical |

Circuits are in circuits/, one block a file. Benches are plain ngspice decks in benches/, and scripts/hbm_post.py finds the largest device and gate voltages of each HBM run.

## Results

Every figure below is from the schematic (no block is drawn yet), from the whole sign-off run `signoff run signoff/faiwick.toml` in CI, worst case over the four corners (typ_1p20V_27C, slow_1p08V_105C, slow_1p08V_m40C, fast_1p32V_m40C) unless the row is judged at fewer. The model rows are not built yet.

| row | limit | worst | where | source | status |
|---|---|---|---|---|---|
| channel_typical (whole channel from power-up) | 17.6 to 22.4 kOhm | 19.87 kOhm | typ_1p20V_27C | schematic, channel | met |
| channel, every corner | 17.6 to 22.4 kOhm | 17.73 and 22.17 kOhm | fast_1p32V_m40C, slow_1p08V_105C | schematic, channel | met |
| transimpedance at 100 kHz | 17.6 to 22.4 kOhm | 17.73 kOhm | fast_1p32V_m40C | schematic, ac | met |
| bandwidth | at least 10 MHz | 13.01 MHz | slow_1p08V_m40C | schematic, ac | met on the schematic, extracted core not yet in |
| peaking | at most 1 dB | 0.074 dB | fast_1p32V_m40C | schematic, ac | met |
| phase margin | at least 45 deg | 55.8 deg | slow_1p08V_105C | schematic, loop | met |
| input noise, 1 kHz to 10 MHz | at most 8 nA rms | 5.95 nA | slow_1p08V_105C | schematic, noise (.noise estimate) | met |
| supply current | at most 2.5 mA | 0.673 mA | typ_1p20V_27C | schematic, supply | met |
| output offset, 30 mismatch samples | within 30 mV | -1.70 mV | typ_1p20V_27C | schematic, dc | met |
| pad capacitance | at most 200 fF | 975 fF | slow_1p08V_105C | schematic, padcap | missed, pending |
| pad capacitance, stretch | at most 120 fF | 975 fF | slow_1p08V_105C | schematic, padcap | missed (stretch) |
| protection leakage at 1.32 V, 105 C | at most 2 uA | 0.24 uA | fast_1p32V_m40C at 105 C | schematic, leakage | met |
| clamp current on a 10 us ramp to 1.32 V | at most 100 uA | 4.2 uA | slow_1p08V_m40C | schematic, ramp | met |
| clamp ramp at ff, 105 C, wcs passives | at most 100 uA | 9.8 uA | fast_1p32V_105C_wcs | schematic, ramp in signoff/crossings.toml | met |
| bias start-up, 1 and 100 us ramps | 0.95 to 1.05 | 1.00 | every corner | schematic, startup | met |
| HBM 2000 V, gate after 10 ns (PS, NS, PD, ND, PTP) | below 4.0 V | 3.26 V (PS) | slow_1p08V_105C | schematic, hbm_* | met |
| HBM 2000 V, any sg13_lv device | below 5.0 V | 3.09 V (PS) | slow_1p08V_105C | schematic, hbm_* | met |
| HBM 2000 V, any sg13_hv device | below 8.0 V | 7.04 V (PS) | slow_1p08V_105C | schematic, hbm_* | met |
| HBM 4000 V, gate (stretch) | below 4.0 V | 4.54 V (PS, PTP) | slow_1p08V_105C | schematic, hbm_* | missed in PS and PTP (stretch) |
| HBM 4000 V, sg13_hv (stretch) | below 8.0 V | 11.7 V (PS) | slow_1p08V_105C | schematic, hbm_* | missed in PS, PD, ND and PTP (stretch) |
| model agreement and 200-sample yield | 10 %, 196 of 200 | | | model | not built, pending |

The open items, with their reasons, are in signoff/pending, which CI prints. The pad capacitance is the known conflict of this design. In the kit's models only the channel of an hv MOS can carry the zap, and about 1 mm of it per device is needed to keep every hv device under 8.0 V at 2000 V, which adds about 0.8 pF of D1 alone. Three attempts to lower it are recorded in the design review table, finding R5, run on scratch copies with signoff sim at 2000 V: gate-driven primaries reach 629 fF with 600 um a device, a 10 mm clamp 709 fF with 700 um; neither meets 200 fF, and neither is in the product.

![Transimpedance at typical](doc/ac_typ.png) ![HBM PS at 2000 V](doc/hbm_ps_typ.png)

The two plots are generated by `make plots` (scripts/plot_curves.py) from schematic runs at typ_1p20V_27C.

## Use

We need ngspice, the IHP SG13G2 kit under $PDK_ROOT, Python 3 with venv, and `signoff`, the project's sign-off tool. Only a final line of SIGNOFF PASS from `signoff` is signed off; SIGNOFF OPEN means that every failing item stands in signoff/pending.

Set up and run the main job (the whole channel from power-up at typical, printing its figures):

    make setup
    make sim

Run the tests (pytest, then `signoff run` on every configuration in signoff/, then the open items):

    make test

While working, one bench at one corner: `signoff sim signoff/faiwick.toml BENCH --corner typ_1p20V_27C`.

Further documents: doc/design_review.rst (faults found in the plan and the runs that cover them) and doc/failures.md (design failures met on the way).
