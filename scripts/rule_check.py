#!/usr/bin/env python3
"""Worst margins of the kit's LU.a, LU.b, wide-metal spacing and TopMetal2 slit density rules on drawn cells."""

import argparse
import math
import os
import sys

import klayout.db as db

# GDS layer, datatype, from the kit's sg13g2.lyp
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
TOPMETAL2_SLIT = (134, 24)
PASSIV = (9, 0)

# LU.a and LU.b
LATCHUP_UM = 20.0
# The tie region is grown by a polygon inscribed in a circle, so a distance reads at most
# 0.008% high and never low.
CIRCLE_POINTS = 256
# With no tie at all a distance has no finite value, so it reads as the cell's diagonal, or twice
# the rule's distance if that is more: no tie inside the cell could be farther, and the row fails.
NO_TIE_FLOOR_UM = 2 * LATCHUP_UM

# Slt.i: slits over at least 6% of any TopMetal2 plate that holds a 35 by 35 um square.
# The bond pad's passivation opening needs none (Slt.e) and is left out of the plate.
SLIT_PLATE_UM = 35.0
SLIT_MIN_PCT = 6.0

# wide-metal spacing: name, layers, width above, run above, space (all um)
SPACING_RULES = [
    ("m1e", ["Metal1"], 0.3, 1.0, 0.22),  # M1.e
    ("m1f", ["Metal1"], 10.0, 10.0, 0.6),  # M1.f
    ("mne", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),  # Mn.e
    ("mnf", ["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),  # Mn.f
    ("tm2br", ["TopMetal2"], 5.0, 50.0, 5.0),  # TM2.bR, a recommended rule in the kit's deck
]
# neighbours farther than the rule plus this are not measured
LOOKOUT_UM = 2.0


class RuleCheckError(Exception):
    pass


def load(path, top_name=None):
    if not os.path.isfile(path):
        raise RuleCheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleCheckError(f"{path}: not a readable layout ({error})") from None

    if top_name is None:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise RuleCheckError(f"{path}: expected one top cell, found {names}")
        return layout, tops[0]
    top = layout.cell(top_name)
    if top is None:
        raise RuleCheckError(f"{path}: no cell {top_name}")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


# tie distances

def disk(radius_dbu):
    points = [db.Point(round(radius_dbu * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius_dbu * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def covered(targets, tie_pieces, radius_dbu):
    grown = tie_pieces
    if radius_dbu > 0:
        grown = tie_pieces.minkowski_sum(disk(radius_dbu)) + tie_pieces
    return (targets - grown).is_empty()


def no_tie_um(layout, top):
    box = top.bbox()
    return max(math.hypot(box.width(), box.height()) * layout.dbu, NO_TIE_FLOOR_UM)


def farthest(layout, targets, ties, limit_um):
    """Largest distance in um from any point of targets to the nearest tie; limit_um when there is no tie."""
    if ties.is_empty():
        return limit_um

    # convex pieces, since the Minkowski sum of a ring must keep its hole
    tie_pieces = ties.decompose_convex_to_region()
    span = (targets + ties).bbox()
    high = max(1, math.ceil(math.hypot(span.width(), span.height())))
    low = 0
    if covered(targets, tie_pieces, low):
        return 0.0
    while high - low > 1:
        middle = (low + high) // 2
        if covered(targets, tie_pieces, middle):
            high = middle
        else:
            low = middle
    return high * layout.dbu


def latchup_worst(layout, top):
    """LU.b: largest distance in um from any N+ outside a well to the nearest tie, and whether any tie exists.

    None when there is no such N+.
    """
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    outside_well = region(layout, top, NWELL) + region(layout, top, PWELL_BLOCK)

    # as in the kit's deck: N+ is Activ without pSD or nSD:block, a tie is Activ with pSD
    nplus = (activ - psd - region(layout, top, NSD_BLOCK)) - outside_well
    ties = (activ & psd) - outside_well
    if nplus.is_empty():
        return None
    return farthest(layout, nplus, ties, no_tie_um(layout, top)), not ties.is_empty()


def well_tie_worst(layout, top):
    """LU.a: largest distance in um from any P+ in an n-well to an N+ tie in the same well, and whether
    every well that holds P+ has a tie. None when no well holds P+.
    """
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    wells = region(layout, top, NWELL)
    pplus = activ & psd & wells
    ties = (activ - psd - region(layout, top, NSD_BLOCK)) & wells
    if pplus.is_empty():
        return None

    worst, tied = 0.0, True
    for well in wells.each():
        inside = db.Region(well)
        targets = pplus & inside
        if not targets.is_empty():
            own = ties & inside
            tied = tied and not own.is_empty()
            worst = max(worst, farthest(layout, targets, own, no_tie_um(layout, top)))
    return worst, tied


# wide-metal spacing

def spacing_worst(layout, top, layers, width, run, space):
    """Smallest space in um beside a wide line over a long enough run, None when nothing qualifies."""
    dbu = layout.dbu
    worst = None
    for name in layers:
        metal = region(layout, top, METALS[name])
        if metal.is_empty():
            continue
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue
        # Shielding is off because the wide part lies on its own line, and with shielding on
        # KLayout then reports no pair at all (so does the kit's own deck, which misses M2 at 0.22 um).
        pairs = metal.separation_check(
            wide, round((space + LOOKOUT_UM) / dbu), False, db.Region.Projection, None,
            round(run / dbu) + 1, None, False)
        for pair in pairs.each():
            distance = pair.distance() * dbu
            if worst is None or distance < worst:
                worst = distance
    return worst


# slit density

def slit_plates(layout, top):
    """(plate box in um, plate area, exempt area, slit area, density in %) of each TopMetal2 plate, as
    the kit's density deck finds them: the drawn metal opened by a 35 um square, slits not cut out.
    """
    metal = region(layout, top, METALS["TopMetal2"])
    slits = region(layout, top, TOPMETAL2_SLIT)
    opening = region(layout, top, PASSIV)
    half = round(SLIT_PLATE_UM / 2 / layout.dbu)
    area_um2 = layout.dbu ** 2
    plates = []
    for plate in metal.sized(-half).sized(half).merged().each():
        inside = db.Region(plate)
        exempt = (opening & inside).area() * area_um2
        area = plate.area() * area_um2
        cut = ((slits & inside) - opening).area() * area_um2
        density = 100.0 * cut / (area - exempt) if area > exempt else None
        plates.append((plate.bbox().to_dtype(layout.dbu), area, exempt, cut, density))
    return plates


def check(path, top_name=None):
    layout, top = load(path, top_name)

    # A check with nothing to measure gets a sentence without '=', which no reader can take
    # for a measured margin.
    lines = []

    found = well_tie_worst(layout, top)
    if found is None:
        lines.append("lua: no P+ active in an n-well, nothing to measure")
    else:
        worst, tied = found
        if not tied:
            lines.append(f"lua: P+ active in an n-well that has no well tie, read as {worst:.1f} um")
        lines.append(("lua_worst_um", worst))
        lines.append(("lua_margin_um", LATCHUP_UM - worst))

    found = latchup_worst(layout, top)
    if found is None:
        lines.append("lub: no N+ active outside an n-well, nothing to measure")
    else:
        worst, tied = found
        if not tied:
            lines.append(f"lub: N+ active outside an n-well but no substrate tie at all, read as {worst:.1f} um")
        lines.append(("lub_worst_um", worst))
        lines.append(("lub_margin_um", LATCHUP_UM - worst))

    for name, layers, width, run, space in SPACING_RULES:
        worst = spacing_worst(layout, top, layers, width, run, space)
        if worst is None:
            what = "/".join(layers)
            lines.append(f"{name}: no {what} line wider than {width:g} um with a neighbour within "
                         f"{space + LOOKOUT_UM:g} um over a run above {run:g} um")
        else:
            lines.append((f"{name}_space_um", worst))
            lines.append((f"{name}_margin_um", worst - space))

    # A cell with no plate has nothing that needs slits: it reads 100% beside a plate count of 0.
    plates = slit_plates(layout, top)
    worst = None
    for box, area, exempt, cut, density in plates:
        where = f"TopMetal2 plate {box.left:.1f},{box.bottom:.1f} to {box.right:.1f},{box.top:.1f} um"
        if exempt > 0:
            lines.append(f"slt: {where}: {exempt:.0f} of its {area:.0f} um2 exempt, the bond pad's passivation opening")
        if density is None:
            lines.append(f"slt: {where}: wholly exempt")
            continue
        lines.append(f"slt: {where}: {cut:.0f} um2 of slits in {area - exempt:.0f} um2, {density:.2f}%")
        worst = density if worst is None else min(worst, density)
    if worst is None:
        lines.append(f"slt: no TopMetal2 plate of {SLIT_PLATE_UM:g} by {SLIT_PLATE_UM:g} um outside a passivation opening, "
                     "so none needs slits")
        worst = 100.0
    lines.append(("slt_plates", sum(1 for plate in plates if plate[4] is not None)))
    lines.append(("slt_worst_pct", worst))
    return top.name, lines


def netlist_cells(path):
    """Subcircuit names of a netlist, in order."""
    if not os.path.isfile(path):
        raise RuleCheckError(f"{path}: no such netlist")
    with open(path) as text:
        names = [line.split()[1] for line in text if line.lower().startswith(".subckt") and len(line.split()) > 1]
    if not names:
        raise RuleCheckError(f"{path}: no subcircuit")
    return names


def layouts_of(netlist, folder):
    """The drawn cells that a sign-off netlist holds, as folder/CELL.gds."""
    paths = [os.path.join(folder, f"{name}.gds") for name in netlist_cells(netlist)]
    paths = [path for path in paths if os.path.isfile(path)]
    if not paths:
        raise RuleCheckError(f"no cell of {netlist} has a layout in {folder}")
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="*")
    parser.add_argument("--top", help="top cell (default: the file's only top cell)")
    parser.add_argument("--netlist", help="measure the cells of this netlist that have a layout in --layouts")
    parser.add_argument("--layouts", default="build/gds")
    arguments = parser.parse_args(argv)

    try:
        paths = list(arguments.gds)
        if arguments.netlist:
            paths += layouts_of(arguments.netlist, arguments.layouts)
        if not paths:
            raise RuleCheckError("no layout given")
        results = [check(path, arguments.top) for path in paths]
    except RuleCheckError as error:
        print(f"rule_check: {error}", file=sys.stderr)
        return 2

    # several cells: every name carries its cell
    for cell, lines in results:
        prefix = f"{cell}_" if len(results) > 1 else ""
        for line in lines:
            if isinstance(line, str):
                print(f"{cell}: {line}" if prefix else line)
            else:
                name, value = line
                print(f"{prefix}{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
