#!/usr/bin/env python3
"""Write circuits/discharge_paths.sp from the path figures that the layout scripts leave beside their GDS."""

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import path_resistance as pr  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# element in the circuits: the cell that draws it and its figure there
ELEMENTS = {
    "feed": ("pad_frame", "feed"),
    "pad_to_vdd": ("pad_primary", "pad_to_vdd"),
    "vss_to_pad": ("pad_primary", "vss_to_pad"),
    "vdd_strap": ("pad_frame", "vdd_strap"),
    "vss_strap": ("pad_frame", "vss_strap"),
    "clamp_vdd": ("clamp", "vdd_side"),
    "clamp_vss": ("clamp", "vss_side"),
}

HEADER = """\
* Drawn discharge-path elements, written by `make layout` (scripts/discharge_paths.py) from build/gds/*.path
* r_NAME: Ohm at 27 C, counted at Magic's worst sheet and cut values; tc_NAME: first-order coefficient per K
"""

# A metal's coefficient lies near 3500 ppm/K, so anything far from it is a garbled figure.
TC1_RANGE_PPM = (1000, 6000)


class PathError(ValueError):
    pass


def read_cells(folder):
    figures = {}
    for cell in sorted({cell for cell, _ in ELEMENTS.values()}):
        path = os.path.join(folder, f"{cell}.path")
        if not os.path.isfile(path):
            raise PathError(f"{path} is missing; run make layout")
        try:
            figures[cell] = pr.read_figures(path)
        except ValueError as error:
            raise PathError(str(error)) from None
    return figures


def elements(figures):
    """(name, ohm, tc1 per K) of every element, in the order of ELEMENTS."""
    out = []
    for name, (cell, stem) in ELEMENTS.items():
        ohm = figures[cell].get(f"{stem}_ohm")
        ppm = figures[cell].get(f"{stem}_tc1_ppm")
        if ohm is None or ppm is None:
            missing = f"{stem}_ohm" if ohm is None else f"{stem}_tc1_ppm"
            raise PathError(f"{cell}.path has no {missing}")
        if not math.isfinite(ohm) or not 0 < ohm < 1:
            raise PathError(f"{cell}.path: {stem}_ohm = {ohm} is no path resistance")
        if not math.isfinite(ppm) or not TC1_RANGE_PPM[0] <= ppm <= TC1_RANGE_PPM[1]:
            raise PathError(f"{cell}.path: {stem}_tc1_ppm = {ppm} is no metal's coefficient")
        out.append((name, ohm, ppm * 1e-6))
    return out


def generate(folder):
    lines = [HEADER.rstrip("\n")]
    for name, ohm, tc1 in elements(read_cells(folder)):
        cell, stem = ELEMENTS[name]
        lines.append("")
        lines.append(f"* {cell} {stem}")
        lines.append(f".param r_{name} = {ohm:.6g}")
        lines.append(f".param tc_{name} = {tc1:.6g}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--figures", default=os.path.join(ROOT, "build", "gds"), help="folder of CELL.path files")
    parser.add_argument("-o", "--output", default=os.path.join(ROOT, "circuits", "discharge_paths.sp"))
    args = parser.parse_args(argv)
    try:
        text = generate(args.figures)
    except PathError as error:
        print(f"discharge_paths: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as out:
        out.write(text)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
