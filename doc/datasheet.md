# Faiwick datasheet

Faiwick turns the current of a photodiode on a microcontroller's optical pin into a voltage for the on-chip ADC. A shunt-feedback TIA holds the pad at VREF (0.35 V) and gives 20 kOhm over more than 10 MHz, so 0 to 20 uA of photocurrent reads 0.35 to 0.75 V at OUT. The pin carries its own HBM protection: sg13_hv drain-junction diodes from the pad to both rails, an rsil resistor and a small secondary pair in front of the input gate, and an RC-triggered rail clamp. It is built on IHP SG13G2 at transistor level, with the pad network, the clamp and the OTA input pair drawn and extracted.

Unless a row says otherwise, figures are the worst over the four corners of the sign-off (typ_1p20V_27C, slow_1p08V_105C, slow_1p08V_m40C, fast_1p32V_m40C), from `signoff run signoff/faiwick.toml` on the extracted core. The extracted core has the four drawn cells from their extraction (Magic's capacitors, fingers merged back into the schematic's units) and the bias and TIA from their schematics. Schematic figures come from `signoff run signoff/schematic.toml`, model figures from the model bench in the same run, and overload figures from `signoff sim signoff/faiwick.toml overload`, which no CI row gates.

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

No absolute maximum ratings beyond these were simulated. The lv devices of the TIA and bias are the kit's 1.2 V devices, so VDD must not exceed the kit's rating for sg13_lv.

## Electrical characteristics

The signal figures are at 10 uA of photocurrent. Min and max are over the four corners, typical is typ_1p20V_27C.

| parameter | min | typ | max | unit | source |
|---|---|---|---|---|---|
| transimpedance at 100 kHz | 17.73 | 19.87 | 22.18 | kOhm | extracted core, ac |
| whole channel from power-up, 0 to 20 uA | 17.73 | 19.87 | 22.17 | kOhm | extracted core, channel |
| -3 dB bandwidth | 12.98 | 15.89 | 19.61 | MHz | extracted core, ac |
| peaking | 0.12 | 0.16 | 0.24 | dB | extracted core, ac |
| loop phase margin | 53.7 | 54.8 | 56.8 | deg | extracted core, loop |
| input noise, 1 kHz to 10 MHz | 4.50 | 5.31 | 6.34 | nA rms | extracted core, noise (.noise) |
| supply current | | 0.673 | | mA | extracted core, supply (typical only) |
| output offset at 0 uA, 30 mismatch samples | -1.90 | | 0.98 | mV | extracted core, dc (typical only) |
| pad capacitance at 0.35 V | 1329 | 1346 | 1371 | fF | extracted core, padcap |
| protection leakage at 1.32 V, 105 C | 0.019 | 0.067 | 0.26 | uA | extracted core, leakage |
| clamp current on a 10 us ramp to 1.32 V | 1.9 | 2.7 | 4.9 | uA | extracted core, ramp |
| bias start-up ratio, 1 and 100 us ramps | 1.00 | 1.00 | 1.00 | | schematic, startup |
| loop gain at DC, A0 | 599 | 752 | 920 | | model fit |
| gain error 1/(1 + A0) | 0.11 | 0.13 | 0.17 | % | model |
| OTA unity-gain frequency, on its load | 70.0 | 91.0 | 118 | MHz | model fit |
| OTA offset, 40 mismatch samples | 0.78 | 0.79 | 0.80 | mV sigma | model bench, offset runs |

![Transimpedance at the four corners](transimpedance.png)

![Input noise density at the four corners](noise.png)

The model curves (dashed) lie under the extracted ones at this scale; the model's bandwidth is 1.5 to 1.8% low at every corner (see Model).

## Pad capacitance

The protection adds 1346 fF at the pad at typical (1329 to 1371 fF over the corners, extracted core; 950 fF on the schematic, the rest drawn straps). The specification allows 200 fF, and that row stays open. In the kit's models only the channel of an sg13_hv MOS carries the zap, and about 1 mm of it a device is needed to hold every hv device under 8.0 V at 2000 V. Three attempts to lower it are recorded in doc/attempts/. The best, gate-driven primaries of 600 um a device, reached 629 fF on the schematic (attempt 2), and none came near 200 fF. None of them is in the product.

## ESD

HBM on PAD with the specification's tester (100 pF, 1.5 kOhm, 1 pF, 10 pF and 5 uH, 0.15 ns switch), 0.5 Ohm on the pad line and each rail bus, unpowered channel. The gate figure is the input-pair gate from local ground after the first 10 ns. The lv and hv figures are the largest voltage across two terminals of any sg13_lv or sg13_hv device over the whole run. Worst over the four corners, every worst at slow_1p08V_105C or slow_1p08V_m40C.

| mode | gate, 2000 V, schematic | gate, 2000 V, extracted | lv, 2000 V, extracted | hv, 2000 V, extracted | gate, 4000 V | lv, 4000 V | hv, 4000 V |
|---|---|---|---|---|---|---|---|
| PS | 3.13 | 3.13 | 2.96 | 6.91 | 4.29 | 4.08 | 11.5 |
| NS | 0.93 | 0.93 | 0.94 | 4.35 | 1.06 | 0.96 | 7.28 |
| PD | 0.92 | 0.91 | 0.72 | 4.63 | 0.99 | 0.83 | 8.17 |
| ND | 0.93 | 0.93 | 3.13 | 6.64 | 1.05 | 3.97 | 10.6 |
| PTP | 3.12 | 3.12 | 2.96 | 6.90 | 4.29 | 4.08 | 11.5 |
| limit | 4.0 | 4.0 | 5.0 | 8.0 | 4.0 (stretch) | 5.0 | 8.0 |

All voltages are in V. The 4000 V columns are on the extracted core and are stretch goals. At 4000 V the gate reaches 4.29 V in PS and PTP and the hv devices pass 8.0 V in PS, PD, ND and PTP, so the channel is rated for 2000 V only. The kit's models have no snapback or second breakdown, so these runs show conduction paths and voltages, not failure currents.

![HBM PS at 2000 V, typical](hbm_ps_typ.png)

![Clamp on a 10 us supply ramp](clamp_ramp.png)

On a 10 us supply ramp the clamp draws about 11 uA, almost all of it the displacement current of its timer and decoupler. The clamp_ramp row takes that displacement current off and reads 2.7 uA at typical (4.9 uA at most over the corners, against 100 uA). The short peak near 5 us, with VDD near 0.66 V, is counted in it.

## Overload

Five times full scale (100 uA for 5 us, from 10 uA, 2 ns edges), `signoff sim signoff/faiwick.toml overload` on the extracted core. OUT rails at VDD, the loop opens, and PAD is pulled below VSS until D1n takes the current that RF cannot. Recovery is the time from the end of the overload until OUT stays within 4 mV (1% of the 0.4 V range) of its settled level.

| corner | OUT during overload | PAD minimum | recovery |
|---|---|---|---|
| typ_1p20V_27C | 1.199 V | -0.383 V | 739 ns |
| slow_1p08V_105C | 1.076 V | -0.367 V | 613 ns |
| slow_1p08V_m40C | 1.087 V | -0.501 V | 877 ns |
| fast_1p32V_m40C | 1.321 V | -0.364 V | 720 ns |

## Model

model/faiwick.py is a small-signal model of the channel. The OTA is A(s) = A0 (1 + s/z) / ((1 + s/p1)(1 + s/p2)), RF parallel to CF feeds back to SUM, C_sum holds the photodiode, pad network and wiring, and RS with C_g (OTA input, secondary pair, wiring) sits between SUM and the OTA input. With Y_F = 1/RF + s CF and Y_a = Y_F + s C_sum, the loop gain is T = A Y_F / (Y_a (1 + s RS C_g) + s C_g) and Zt = -(1/Y_F) T / (1 + T). The input noise is 4kT/RF + e_n^2 |Y_a (1 + s RS C_g) + s C_g|^2 + 4kT RS |Y_a|^2, integrated from 1 kHz to 10 MHz, and the output offset is the OTA offset plus the protection's leakage times RF.

The model bench (model/bench.py, the `model` bench of signoff/faiwick.toml) takes every parameter from runs at the corner that signoff gives, through the corner's header and the extracted netlist. It breaks the loop at the OTA input (1 GH to GATE, 1 F to the drive) and fits A0, p1, p2 and z to the response with its real load, over the band where the gain is 0.1 or more. The zero comes out in the right half-plane, at 1.8 to 2.4 GHz, where it stands in for the poles beyond p2. The same run gives the OTA's input capacitance and e_n(f) from .noise. Three copies of the channel with the OTA taken out give RF, CF, C_sum, RS, the capacitance at GATE and the leakage. RF and CF alone at the bcs and wcs sections and the open loop at ss and ff give the process spread, and 40 OTA followers on the mismatch sections (seed 7) give the offset. The bench then runs benches/ac.sp at the same corner and compares bandwidths.

| corner | A0 | f_u (MHz) | RF (kOhm) | CF (fF) | C_sum (fF) | RS (Ohm) | C_g (fF) | bandwidth, model / extracted (MHz) | error | peaking, model (dB) | noise, model (nA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_27C | 752 | 91.0 | 19.91 | 697 | 3288 | 1488 | 442 | 15.61 / 15.89 | 1.79% | 0.18 | 5.34 |
| slow_1p08V_105C | 599 | 70.0 | 22.23 | 766 | 3312 | 2109 | 451 | 12.80 / 13.03 | 1.78% | 0.14 | 6.38 |
| slow_1p08V_m40C | 920 | 71.9 | 21.69 | 766 | 3297 | 1346 | 433 | 12.79 / 12.98 | 1.49% | 0.14 | 4.78 |
| fast_1p32V_m40C | 832 | 118 | 17.76 | 627 | 3272 | 1016 | 441 | 19.28 / 19.61 | 1.72% | 0.27 | 4.53 |

The specification allows a bandwidth error of 10%. The model's noise is within 1% of the extracted core's .noise at each corner.

## Monte Carlo

At each corner the model draws 200 samples (seed 1): RF, CF and the OTA's gain-bandwidth with one sixth of their bcs-to-wcs or ss-to-ff span as sigma around the corner's value, and the OTA offset from the 40 mismatch runs. A sample passes when it meets the bandwidth and peaking rows and its output offset lies within 30 mV. All 200 pass at every corner (model_yield, `signoff run signoff/faiwick.toml`).

`make monte-carlo` runs the same 200 samples at the bandwidth row's worst corner, slow_1p08V_m40C (12.98 MHz on the extracted core), and writes doc/monte_carlo.csv and the histograms below. The lowest sample bandwidth is 11.56 MHz, the highest peaking 0.46 dB and the widest output offset 2.85 mV, so no sample fails.

![Model Monte Carlo at slow_1p08V_m40C](monte_carlo.png)

## Layout

| pad_primary | pad_secondary |
|---|---|
| ![pad_primary](layout_pad_primary.png) | ![pad_secondary](layout_pad_secondary.png) |

| clamp | ota_input_pair |
|---|---|
| ![clamp](layout_clamp.png) | ![ota_input_pair](layout_ota_input_pair.png) |

The cells are drawn by the scripts in layout/ from the kit's PCells and signed off in their own configurations (DRC, LVS, extraction and their own rows). Sizes and discharge-path resistances are in the README.
