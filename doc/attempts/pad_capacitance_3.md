# Pad capacitance, attempt 3: strongest practical clamp

## What was changed

The big clamp device was doubled to 10 mm (m=1000 units of w=10u ng=2), which lowers the rail voltage at 1.33 A and so leaves more of the 8.0 V budget to the primary devices. The primaries kept their gates on their rails. Their width was then reduced in steps of 100 um.

## Runs

Scratch copy of the project at the same commit as attempt 2, with the changed clamp and pad network. `signoff sim signoff/faiwick.toml` for hbm_ps, hbm_nd, hbm_pd and hbm_ns at all four corners with vesd=2000, and padcap at typ_1p20V_27C and slow_1p08V_105C.

## Figures (schematic)

| width a device | worst hv_max_v at 2000 V | pad capacitance |
|---|---|---|
| 700 um | 7.97 V (PS, slow_1p08V_105C) | 709 fF typ_1p20V_27C, 727 fF slow_1p08V_105C |
| 600 um | 8.81 V (PS, slow_1p08V_105C) | not run |

## Why it is not in the product

709 fF is still 3.5 times the limit, the hv margin falls to 0.03 V, and the clamp doubles in area and leakage.

## Analysis over the three attempts

In PS mode the D1n drain sits at the drop of D1p plus the clamp voltage above VSS_P, so the two primaries and the clamp share one 8.0 V budget at 1.33 A. A 200 fF budget allows at most about 190 um a device at the kit's 0.4 fF/um, and in the kit's models that width alone drops more than 8 V at 1.33 A (400 um already drops 8.2 V at typical and 27 C). No clamp or gate drive brings that back, so the row is out of reach in the kit's models. The best figure is 629 fF (attempt 2); the product's figure is 950 fF at typical.
