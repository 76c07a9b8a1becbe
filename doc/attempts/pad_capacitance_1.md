# Pad capacitance, attempt 1: least capacitance per micron

## What was changed

The primary devices D1n and D1p were kept at their total channel width and split into fingers in other ways, each at the kit's minimum length. We compared one, two and four fingers a unit (w=10u ng=1, w=10u ng=2, w=10u ng=4) for the same drop at 1.33 A, in scratch decks at typical.

## Runs

- Scratch decks after the kit-checks diode deck, one device at a time, typ_1p20V_27C, reverse-mode drop at 1.33 A and the pair's capacitance at 0.35 V.
- The product as it stands (w=10u ng=2 m=100 a device): padcap at all four corners in the CI run of signoff/faiwick.toml.

## Figures (schematic)

| split | capacitance for the same drop |
|---|---|
| w=10u ng=2 (two 5 um fingers, shared drain) | reference |
| w=10u ng=1 and w=10u ng=4 | 12 to 33% more |

The product's split is already the best of the three. With 1000 um a device the pad capacitance is 950 fF at typ_1p20V_27C and 933 to 975 fF over the corners (padcap, CI run), against 200 fF.

## Why it is not in the product

Nothing changed: the split in the product is the one that gives the least capacitance for the drop that the 8.0 V hv limit allows.
