# Faiwick datasheet

Faiwick turns the current of a photodiode on a microcontroller's optical pin into a voltage for the on-chip ADC. A shunt-feedback TIA holds the pad at VREF (0.35 V) and gives 20 kOhm over more than 10 MHz, so 0 to 20 uA of photocurrent reads 0.35 to 0.75 V at OUT. The pin carries its own HBM protection: sg13_hv drain-junction diodes from the pad to both rails, an rsil resistor and a small secondary pair in front of the input gate, and an RC-triggered rail clamp that fires on a zap whether the part is powered or not. It is built on IHP SG13G2 at transistor level, with the pad network, the clamp and the OTA input pair drawn and extracted, and the pad structure (bond pad, pad_primary, clamp and the straps between them) drawn as one frame. Every ESD figure carries the drawn resistance of the discharge paths, from the bond pad's feed to the clamp.

Unless a row says otherwise, figures are the worst over the four corners of the sign-off (typ_1p20V_27C, slow_1p08V_105C, slow_1p08V_m40C, fast_1p32V_m40C), from `signoff sim signoff/faiwick.toml BENCH` over those corners on the extracted core, the benches and corners that `signoff run signoff/faiwick.toml` judges in CI. The extracted core has the four drawn cells from their extraction (Magic's capacitors, fingers merged back into the schematic's units) with their drawn paths in series, and the bias and TIA from their schematics. Schematic figures come from `signoff sim signoff/schematic.toml` (HBM) and `signoff sim signoff/faiwick.toml BENCH --schematic`, model figures from the model bench, and overload figures from `signoff sim signoff/faiwick.toml overload`, which no CI row gates.

## Use

```
             VDD                      VDD
              │                        │
  photodiode  │   ┌──────────────┐     │
   cathode ───┴───┤ PAD      OUT ├──── ADC input (2 pF)
   2 pF, to VSS   │              │
                  │ VREF         │
  0.35 V ─────────┤   Faiwick    │
  reference       │          VSS ├──── VSS
                  └──────────────┘
```

The photodiode's cathode goes to the bond pad and its anode to VSS, so photocurrent flows out of PAD and raises OUT. VREF needs a quiet 0.35 V source; the TIA filters it internally with 100 kOhm and 10 pF, so the source sees only the capacitor's charging current at power-up. OUT drives the ADC's 2 pF sampling capacitor directly. VDD and VSS are the pin's own supply pins; the clamp between them also protects the channel's rails.

## Pins

| pin | direction | description |
|---|---|---|
| PAD | input | bond pad, photodiode cathode; held at VREF by the loop |
| OUT | output | 0.35 to 0.75 V for 0 to 20 uA, into 2 pF |
| VREF | input | 0.35 V reference, high impedance |
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground |

## Operating conditions and limits

| parameter | min | max | unit | note |
|---|---|---|---|---|
| supply VDD | 1.08 | 1.32 | V | range of every run |
| temperature | -40 | 105 | C | range of every run |
| VREF | 0.35 | 0.35 | V | the only value simulated |
| photocurrent, linear | 0 | 20 | uA | full scale |
| photocurrent, overload | | 100 | uA | five times full scale, see Overload |
| photodiode capacitance | | 2 | pF | the value in every bench |
| HBM on PAD, PS, NS, PD, ND and PTP | | 2000 | V | simulated on the kit's models, see ESD |
| supply ramp time, 0 to 1.32 V | | | us | any: the clamp stays off on ramps of 0.62 us or longer at typical and 1.53 us at ff, 105 C, wcs passives, and fires and lets go on faster ones (see Power-up) |
| supply source resistance | | 10 | Ohm | the value of the powered and power-up rows |

No absolute maximum ratings beyond these were simulated. The lv devices of the TIA and bias are the kit's 1.2 V devices, so VDD must not exceed the kit's rating for sg13_lv.

## Electrical characteristics

The signal figures are at 10 uA of photocurrent. Min and max are over the four corners, typical is typ_1p20V_27C.

| parameter | min | typ | max | unit | source |
|---|---|---|---|---|---|
| transimpedance at 100 kHz | 17.73 | 19.87 | 22.18 | kOhm | extracted core, ac |
| whole channel from power-up, 0 to 20 uA | 17.73 | 19.87 | 22.17 | kOhm | extracted core, channel |
| -3 dB bandwidth | 12.29 | 15.04 | 18.60 | MHz | extracted core, ac |
| peaking | 0.031 | 0.058 | 0.118 | dB | extracted core, ac |
| loop phase margin, 0 and 20 uA | 55.0 | 55.7 | 58.1 | deg | extracted core, loop |
| input noise, 1 kHz to 10 MHz | 4.62 | 5.47 | 6.57 | nA rms | extracted core, noise (.noise) |
| supply current | | 0.673 | | mA | extracted core, supply (typical only) |
| output offset at 0 uA, 30 mismatch samples | -1.88 | | 1.74 | mV | extracted core, dc (typical only) |
| pad capacitance at 0.35 V | 1401 | 1419 | 1446 | fF | extracted core, padcap; the bond pad not counted |
| protection leakage at 1.32 V, 105 C | 0.022 | 0.076 | 0.29 | uA | extracted core, leakage |
| clamp current on a 10 us ramp to 1.32 V | 2.35 | 2.35 | 3.65 | uA | extracted core, ramp |
| bias start-up ratio, 1 and 100 us ramps | 1.00 | 1.00 | 1.00 | | schematic, startup |
| loop gain at DC, A0 | 599 | 752 | 920 | | model fit |
| gain error 1/(1 + A0) | 0.11 | 0.13 | 0.17 | % | model |
| OTA unity-gain frequency, on its load | 69.9 | 90.8 | 117.8 | MHz | model fit |
| OTA offset, 40 mismatch samples | 0.662 | 0.662 | 0.669 | mV sigma | model bench, mismatch samples |

![Transimpedance at the four corners](transimpedance.png)

![Input noise density at the four corners](noise.png)

The model curves (dashed) lie under the extracted ones at this scale; the model's bandwidth is 1.4 to 1.7% low at every corner (see Model). CF is 0.74 pF: at ss, 1.08 V, -40 C with bcs passives, 30 mismatch samples peak at most 0.63 dB with it and 0.90 dB with 0.70 pF, while the bandwidth keeps 23% of margin.

## Pad capacitance

The protection adds 1419 fF at the pad at typical (1401 to 1446 fF over the corners, extracted core; 963 to 1008 fF on the schematic, the rest the drawn straps and rings). The specification allows 200 fF, and that row stays open. In the kit's models only the channel of an sg13_hv MOS carries the zap, and about 1 mm of it a device is needed to hold every hv device under 8.0 V at 2000 V; D1p is 1100 um so that it still meets its own 5.0 V row with its drawn path in series. Three attempts to lower it are recorded in doc/attempts/. The best, gate-driven primaries of 600 um a device, reached 629 fF on the schematic (attempt 2), and none came near 200 fF. None of them is in the product.

The figure counts what the protection adds, as the specification's row does. The bond pad, the kit's bondpad with its default metal stack, adds 147 fF more with its feed to pad_primary (extraction of the pad frame, `make extracted`); the channel's runs carry it as the bond pad's wire load, so the TIA is stable and fast with it. The merged netlists run the kit's MOS models with pre_layout=1, which adds the gates' fringe and overlap capacitance that Magic does not extract. With pre_layout=0 the same padcap run reads 1175 fF at typical (`make extracted PRE_LAYOUT=0`, one run); the product's figure is the larger one.

## ESD

HBM on PAD with the specification's tester (100 pF, 1.5 kOhm, 1 pF, 10 pF and 5 uH, 0.15 ns switch), 0.5 Ohm on the pad line and each rail bus, unpowered channel. Every drawn path element stands in series where it lies: the bond pad's feed, both D1 paths, the straps between pad_primary and the clamp and the clamp's own two sides, for each pad in PTP (0.672 Ohm for the whole PTP loop at 27 C, each element with its metal's temperature coefficient). The gate figure is the input-pair gate from local ground after the first 10 ns. The lv and hv figures are the largest voltage across two terminals of any sg13_lv or sg13_hv device over the whole run. Worst over the four corners, every worst at slow_1p08V_105C or slow_1p08V_m40C. Extracted figures are from `signoff sim signoff/faiwick.toml hbm_MODE`, the schematic's from `signoff sim signoff/schematic.toml`.

| mode | gate, 2000 V, schematic | gate, 2000 V, extracted | lv, 2000 V, extracted | hv, 2000 V, extracted | hv, 2000 V, schematic | gate, 4000 V | lv, 4000 V | hv, 4000 V |
|---|---|---|---|---|---|---|---|---|
| PS | 3.13 | 3.13 | 2.97 | 6.95 | 6.95 | 4.33 | 4.12 | 11.66 |
| NS | 0.94 | 0.94 | 0.95 | 4.69 | 4.70 | 1.08 | 0.96 | 7.96 |
| PD | 0.91 | 0.90 | 0.73 | 4.57 | 4.58 | 0.98 | 0.84 | 8.16 |
| ND | 0.94 | 0.94 | 2.95 | 7.01 | 7.01 | 1.07 | 4.02 | 11.38 |
| PTP | 3.13 | 3.13 | 2.96 | 7.00 | 7.00 | 4.32 | 4.11 | 11.64 |
| limit | 4.0 | 4.0 | 5.0 | 8.0 | 8.0 | 4.0 (stretch) | 5.0 | 8.0 |

All voltages are in V. The 4000 V columns are on the extracted core and are stretch goals. At 4000 V the gate reaches 4.33 V in PS and PTP and the hv devices pass 8.0 V in PS, PD, ND and PTP, so the channel is rated for 2000 V only. The kit's models have no snapback or second breakdown, so these runs show conduction paths and voltages, not failure currents.

The cells' own rows, at 1.33 A with their drawn paths in series (`signoff run` of each cell's configuration, worst of three corners, all at slow_1p08V_105C): D1p 4.90 V and D1n 4.95 V against 5.0 V, the clamp 2.38 V across the rails against 2.5 V. The pad frame alone, HBM PS at 2000 V on its own extraction with every path in, reads 6.95 V on hv against 8.0 V (`signoff run signoff/pad_frame.toml`).

![HBM PS at 2000 V, typical](hbm_ps_typ.png)

![Clamp on a 10 us supply ramp](clamp_ramp.png)

On a 10 us supply ramp the clamp draws about 13 uA, almost all of it the displacement current of its capacitors. The clamp_ramp row takes that displacement current off and reads 2.35 uA at typical (3.65 uA at most over the corners, against 100 uA), and 4.44 uA at ff, 105 C, 1.32 V with wcs passives (`signoff run signoff/crossings.toml`).

### Zap on a powered part

The channel works at 10 uA with VREF at 0.35 V, its supply between the pins through 10 Ohm, and the tester fires at 5 us on PAD, with its ground on VSS (PS) or VDD (ND). The clamp fires on the zap's edge, holds while the tester's charge is spent and lets go once: the big gate rises once and falls once at every corner and voltage. Extracted core, `signoff sim signoff/faiwick.toml hbm_powered_ps` and `hbm_powered_nd`, worst over the four corners:

| mode, vesd | gate after 10 ns | lv | hv | big device under 10 uA after | OUT within 4 mV after |
|---|---|---|---|---|---|
| PS, 500 to 2000 V | 3.03 V (2000 V) | 2.85 V | 6.84 V | 2.75 us | 5.44 us |
| ND, 500 to 2000 V | 0.94 V | 2.84 V | 6.91 V | 2.75 us | 4.22 us |
| limit | 4.0 V | 5.0 V | 8.0 V | 20 us | 20 us |

While the clamp holds, which is 1.4 to 2.8 us after the zap, it pulls VDD down to about 0.8 V through the supply's 10 Ohm, and the channel's output leaves its range until VDD returns. `make powered-sweep` runs both modes from 250 to 2000 V at slow_1p08V_105C (doc/powered_sweep.csv): the clamp fires once at every voltage, hv rises from 3.27 V at 250 V to 6.84 V at 2000 V in PS, and the big device lets go within 2.0 to 2.6 us.

A supply step of 200 mV in 1 ns on VDD through 0.5 Ohm, up and then down, does not fire the clamp: the big device carries at most 0.095 uA, and OUT is back within 4 mV in 82.7 ns after the rising step and 89.9 ns after the falling one at worst (`signoff sim signoff/faiwick.toml supply_step`).

## Power-up

The clamp's trigger sees a supply that rises faster than its 0.5 us reference can follow as a zap. benches/powerup.sp ramps VDD from 0 to 1.32 V and bisects the ramp time (nine runs between 10 ns and 10 us) for the fastest ramp on which the big device carries less than 100 uA, then runs a ramp ten times faster from a 0.5 Ohm source. Run on the extracted clamp outside CI (`signoff sim signoff/faiwick.toml powerup` and `signoff sim signoff/crossings.toml powerup`).

| corner | fastest ramp that leaves the clamp off | ten times faster: peak current | time above 1 mA | charge | lowest VDD after the ramp |
|---|---|---|---|---|---|
| typ_1p20V_27C | 0.62 us | 226 mA | 1.13 us | 0.24 uC | 1.087 V |
| ff, 1.32 V, 105 C, wcs passives | 1.53 us | 330 mA | 1.14 us | 0.35 uC | 1.155 V |

A faster supply fires the clamp, which then lets go on its own. The fast_ramp rows hold that in CI: from 0 to VDD in 1 us and in 100 ns, through 10 Ohm and through 0.5 Ohm, the big device carries less than 0.0074 uA 20 us after the ramp starts, and VDD sits within 0.004 mV of the level that a 10 us ramp settles to. The 1 us ramps leave the clamp off at the four corners; the 100 ns ramps draw 23 to 54 mA through 10 Ohm and 103 to 377 mA through 0.5 Ohm for about a microsecond.

## Overload

Five times full scale (100 uA for 5 us, from 10 uA, 2 ns edges), `signoff sim signoff/faiwick.toml overload` on the extracted core. OUT rails at VDD, the loop opens, and PAD is pulled below VSS until D1n takes the current that RF cannot. Recovery is the time from the end of the overload until OUT stays within 4 mV (1% of the 0.4 V range) of its settled level.

| corner | OUT during overload | PAD minimum | recovery |
|---|---|---|---|
| typ_1p20V_27C | 1.198 V | -0.383 V | 737 ns |
| slow_1p08V_105C | 1.076 V | -0.367 V | 613 ns |
| slow_1p08V_m40C | 1.086 V | -0.501 V | 877 ns |
| fast_1p32V_m40C | 1.320 V | -0.364 V | 718 ns |

## Model

model/faiwick.py is a small-signal model of the channel. The OTA is A(s) = A0 (1 + s/z) / ((1 + s/p1)(1 + s/p2)), RF parallel to CF feeds back to SUM, C_sum holds the photodiode, pad network and wiring, and RS with C_g (OTA input, secondary pair, wiring) sits between SUM and the OTA input. With Y_F = 1/RF + s CF and Y_a = Y_F + s C_sum, the loop gain is T = A Y_F / (Y_a (1 + s RS C_g) + s C_g) and Zt = -(1/Y_F) T / (1 + T). The input noise is 4kT/RF + e_n^2 |Y_a (1 + s RS C_g) + s C_g|^2 + 4kT RS |Y_a|^2, integrated from 1 kHz to 10 MHz, and the output offset is the OTA offset plus the protection's leakage times RF.

The model bench (model/bench.py, the `model` bench of signoff/faiwick.toml) takes every parameter from runs at the corner that signoff gives, through the corner's header and the extracted netlist. It breaks the loop at the OTA input (1 GH to GATE, 1 F to the drive) and fits A0, p1, p2 and z to the response with its real load, over the band where the gain is 0.1 or more. The zero comes out in the right half-plane, at 1.8 to 2.4 GHz, where it stands in for the poles beyond p2. The same run gives the OTA's input capacitance and e_n(f) from .noise. Three copies of the channel with the OTA taken out give RF, CF, C_sum, RS, the capacitance at GATE and the leakage. The same open-loop deck, run 40 times on the corner's mismatch sections (seeds 1 to 40), gives the mismatch samples of the Monte Carlo below, RF, CF and the OTA's offset among them. The bench then runs benches/ac.sp at the same corner and compares bandwidths. The figures below are from `signoff sim signoff/faiwick.toml model`, the same bench that `signoff run` judges.

| corner | A0 | f_u (MHz) | RF (kOhm) | CF (fF) | C_sum (fF) | RS (Ohm) | C_g (fF) | bandwidth, model / extracted (MHz) | error | peaking, model (dB) | noise, model (nA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_27C | 752 | 90.8 | 19.91 | 743 | 3457 | 1488 | 443 | 14.78 / 15.04 | 1.71% | 0.08 | 5.50 |
| slow_1p08V_105C | 599 | 69.9 | 22.23 | 817 | 3482 | 2109 | 453 | 12.11 / 12.32 | 1.70% | 0.05 | 6.60 |
| slow_1p08V_m40C | 920 | 71.7 | 21.69 | 816 | 3466 | 1346 | 434 | 12.11 / 12.29 | 1.44% | 0.05 | 4.93 |
| fast_1p32V_m40C | 832 | 117.8 | 17.76 | 668 | 3440 | 1016 | 442 | 18.30 / 18.60 | 1.63% | 0.15 | 4.65 |

The specification allows a bandwidth error of 10%. The model's noise is within 1% of the extracted core's .noise at each corner.

## Monte Carlo

The model's Monte Carlo draws mismatch only. A corner is already a process corner, so nothing of the process spread is drawn on top of it. At each corner the model bench runs 40 seeded mismatch samples of its open-loop block run (seeds 1 to 40): each sample gives the OTA's gain and poles, fitted sample by sample with its own bias, RF and CF on their mismatch sections, and the OTA's offset. The bench takes their mean and covariance (the logarithms of A0, the poles, the zero, RF and CF, and the offset) and draws 200 samples from that normal distribution (seed 1), each put into the channel at the corner. A sample passes when it meets the bandwidth and peaking rows and its output offset lies within 30 mV. All 200 pass at each of the four corners (model_yield in signoff/faiwick.toml) and at ss, 1.08 V, -40 C with bcs passives (signoff/crossings.toml), the crossing where peaking is highest.

`make monte-carlo` runs the model bench and 100 mismatch samples of the ac and dc decks at slow_1p08V_m40C, the bandwidth row's worst corner, and at ss, 1.08 V, -40 C, bcs, and writes doc/monte_carlo.csv and the histograms below. The transistor samples are on seeds 10001 to 10100 (`signoff sim --seed 1`), which the model's fit (seeds 1 to 40) never saw; the script stops if the two sets share a seed. Extracted core, mean plus or minus sigma (min to max):

| corner | figure | model, 200 draws | transistors, 100 samples | sigma ratio |
|---|---|---|---|---|
| slow_1p08V_m40C | bandwidth, MHz | 12.09 +- 0.042 (11.92 to 12.19) | 12.27 +- 0.038 (12.18 to 12.36) | 1.11 |
| slow_1p08V_m40C | peaking, dB | 0.072 +- 0.042 (0 to 0.23) | 0.040 +- 0.029 (0 to 0.13) | 1.45 |
| slow_1p08V_m40C | output offset, mV | 0.35 +- 0.66 (-1.25 to 2.11) | 0.51 +- 0.66 (-1.30 to 2.43) | 0.99 |
| slow_1p08V_m40C | transimpedance, kOhm | 21.67 +- 0.046 (21.55 to 21.79) | 21.66 +- 0.047 (21.55 to 21.77) | 0.99 |
| ss_1p08V_m40C_bcs | bandwidth, MHz | 17.84 +- 0.109 (17.53 to 18.14) | 18.17 +- 0.097 (17.93 to 18.38) | 1.11 |
| ss_1p08V_m40C_bcs | peaking, dB | 0.47 +- 0.089 (0.22 to 0.77) | 0.41 +- 0.065 (0.26 to 0.58) | 1.37 |
| ss_1p08V_m40C_bcs | output offset, mV | 0.34 +- 0.67 (-1.10 to 2.35) | 0.50 +- 0.66 (-1.35 to 2.43) | 1.01 |
| ss_1p08V_m40C_bcs | transimpedance, kOhm | 17.75 +- 0.038 (17.66 to 17.85) | 17.74 +- 0.038 (17.64 to 17.82) | 0.99 |

On these unseen seeds the model's sigma is 0.99 to 1.01 times the transistors' for offset and transimpedance, 1.11 times for bandwidth and 1.37 to 1.45 times for peaking, so the model is conservative on the dynamic figures. The transistors' own sigma moved by about 20% between sets of 100 seeds in scratch runs, so a ratio from one set is good to about that. The model's bandwidth sits 1.4 to 1.7% low, as at the corners. No sample of either fails a row; transimpedance at ss, 1.08 V, -40 C, bcs comes closest, with 17.64 kOhm at least against 17.6 kOhm. The 30 mismatch samples of the crossing's peaking row in signoff/crossings.toml peak at 0.630 dB at most (`signoff run signoff/crossings.toml`).

![Mismatch Monte Carlo at two corners, model and transistors](monte_carlo.png)

## Layout

| pad_primary | pad_secondary |
|---|---|
| ![pad_primary](layout_pad_primary.png) | ![pad_secondary](layout_pad_secondary.png) |

| clamp | ota_input_pair |
|---|---|
| ![clamp](layout_clamp.png) | ![ota_input_pair](layout_ota_input_pair.png) |

| pad_frame |
|---|
| ![pad_frame](layout_pad_frame.png) |

The cells are drawn by the scripts in layout/ from the kit's PCells and signed off in their own configurations (DRC, LVS, extraction, their own rows and our rule rows). pad_frame places the kit's 80 um bond pad, pad_primary and the clamp with the straps between them; it is 464.9 by 316.4 um. Sizes, discharge-path resistances and the worst current densities against our ESD budget are in the README.
