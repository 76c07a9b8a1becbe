# Pad capacitance, attempt 2: gate-driven primaries

## What was changed

The gates of the primary devices were taken off their rails and driven by the clamp during a zap, so that the channel conducts harder for the same width. D1p's gate went to the clamp's N2 (low while the clamp fires) and D1n's gate to the big device's gate BG (high while it fires). The clamp stayed at 5 mm. The width of each primary device was then reduced in steps of 100 um until an hv device passed 8.0 V.

## Runs

Scratch copy of the project at the commit that added `make test` calling pytest, with the changed pad network. `signoff sim signoff/faiwick.toml` for hbm_ps, hbm_nd, hbm_pd and hbm_ns at all four corners with vesd=2000, and padcap at typ_1p20V_27C and slow_1p08V_105C.

## Figures (schematic)

| width a device | worst hv_max_v at 2000 V | pad capacitance |
|---|---|---|
| 600 um | 7.28 V (ND, slow_1p08V_105C) | 629 fF typ_1p20V_27C, 644 fF slow_1p08V_105C |
| 500 um | 8.22 V (PD, slow_1p08V_105C) | not run |

At 500 um the PD path fails first, because a positive zap to VDD reaches the pad through D1p alone and does not pass through the clamp, so the clamp's gate drive does not help it.

## Why it is not in the product

The best figure, 629 fF, is three times the 200 fF limit. The change costs hv margin in every mode (7.28 V against 7.04 V now) and adds a coupling from the clamp's nodes to the pad in normal operation, and it still does not meet the row.
