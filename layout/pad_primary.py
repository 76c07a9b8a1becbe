"""Primary pad pair: D1n and D1p arrays on either side of the PAD strap."""

import math
import os
import sys

import kit
from kit import db

sys.path.insert(0, os.path.join(kit.ROOT, "scripts"))
import path_resistance as pr  # noqa: E402

CELL = "pad_primary"

# unit arrays: 10 rows of 10 units, rows in mirrored pairs
COLUMNS = 10
ROWS = 10
PITCH = 3.2
UNIT_H = 5.0
SOURCE_BUS = 2.2
DRAIN_BUS = 2.0
PAIR_H = 2 * UNIT_H + SOURCE_BUS + DRAIN_BUS
STACK_H = ROWS // 2 * PAIR_H + SOURCE_BUS

# Every PAD shape couples to the rails, so the PAD stripes only reach a little way
# into the rows and keep a wide gap to the rail stripes. The rail stripes take the
# rest of each row, where they cost nothing at PAD.
DRAIN_REACH = 0.75
STRIPE_GAP = 1.5
SOURCE_REACH = UNIT_H - DRAIN_REACH - STRIPE_GAP
DRAIN_FINGER = 0.29
STRIPES = ["Metal2", "Metal3"]

RING = 1.0
RING_GAP = 1.2
# the side taps stop short of the end taps, whose contact grid is offset
CORNER_GAP = 0.4
SPINE_W = 12.0
STRAP_W = 12.0
MARGIN = 0.5
END_INSET = 0.3

DEVICES = kit.HV_UNITS

CUT = {
    "Via1": (0.19, 0.22, 0.05), "Via2": (0.19, 0.22, 0.05), "Via3": (0.19, 0.22, 0.05),
    "Via4": (0.19, 0.22, 0.05), "TopVia1": (0.42, 0.42, 0.42), "TopVia2": (0.9, 1.06, 0.5),
}
# Via1 to Via4 go in columns of three: an array of more than three both ways needs
# 0.29 um in one direction (V*.b1), and that check runs for hours on large fields.
GROUPS = {"Via1": 3, "Via2": 3, "Via3": 3, "Via4": 3}
GROUP_GAP = 0.32
SPINE = ["Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
SPINE_CUTS = ["Via2", "Via3", "Via4", "TopVia1"]


def grouped(count, size, space, group):
    """Offsets of count cuts in a line, in groups of group with a wider gap between."""
    offsets = []
    x = 0.0
    for i in range(count):
        offsets.append(x)
        x += size + (GROUP_GAP if group and (i + 1) % group == 0 else space)
    return offsets


def cuts(top, name, x1, y1, x2, y2):
    """A centred array of cuts inside a box; returns how many were drawn."""
    size, space, inset = CUT[name]
    group = GROUPS.get(name)
    nx = 0
    while True:
        offsets = grouped(nx + 1, size, space, group)
        if offsets[-1] + size > x2 - x1 - 2 * inset + 1e-9:
            break
        nx += 1
    ny = int(math.floor((y2 - y1 - 2 * inset + space) / (size + space) + 1e-9))
    if nx < 1 or ny < 1:
        return 0
    xs = grouped(nx, size, space, group)
    x0 = (x1 + x2 - xs[-1] - size) / 2
    y0 = (y1 + y2 - ny * (size + space) + space) / 2
    for dx in xs:
        for j in range(ny):
            x = round((x0 + dx) * 200) / 200
            y = round((y0 + j * (size + space)) * 200) / 200
            kit.box(top, name, x, y, x + size, y + size)
    return nx * ny


def parallel(*ohms):
    return 1.0 / sum(1.0 / r for r in ohms)


def sheet_ohm(metals, length, width, parallel_count=1):
    """Several layers side by side over one run."""
    return parallel(*[pr.strap_ohm(m, length, width, parallel_count) for m in metals])


def count_contacts(layout, *arrays):
    """Drain and source contacts of each array, from the unit's own Cont shapes."""
    out = {}
    for array in arrays:
        unit = layout.cell(array.unit_index)
        d1, d2 = array.dev["drain"]
        drain = source = 0
        for shape in unit.shapes(kit.layer(layout, "Cont")).each():
            centre = shape.dbbox().center().x
            if d1 < centre < d2:
                drain += 1
            else:
                source += 1
        out[array.kind] = {"drain": drain * COLUMNS * ROWS, "source": source * COLUMNS * ROWS}
    return out


def row_bottom(y0, row):
    return y0 + SOURCE_BUS + row // 2 * PAIR_H + row % 2 * (UNIT_H + DRAIN_BUS)


class Array:
    """One D1 array: units, gate ties, M1 fingers and bands, Via1, and its stripes."""

    def __init__(self, top, kind, x0, y0):
        self.top = top
        self.kind = kind
        self.dev = DEVICES[kind]
        self.x0 = x0
        self.y0 = y0
        self.x1 = x0 + (COLUMNS - 1) * PITCH + self.dev["active"]
        self.count = {"drain": {}, "source": {}}

    def local(self, row, x1, y1, x2, y2):
        """A box in unit frame (source edge at 0, drain edge at 5) to the row's frame."""
        bottom = row_bottom(self.y0, row)
        if row % 2 == 0:
            return x1, bottom + y1, x2, bottom + y2
        return x1, bottom + UNIT_H - y2, x2, bottom + UNIT_H - y1

    def add(self, side, cut, n):
        self.count[side][cut] = self.count[side].get(cut, 0) + n

    def draw_units(self, layout):
        dev = self.dev
        unit = kit.pcell(layout, dev["pcell"], w="10u", l=dev["l"], ng=2)
        self.unit_index = unit.cell_index()
        for row in range(ROWS):
            bottom = row_bottom(self.y0, row)
            for column in range(COLUMNS):
                x = self.x0 + column * PITCH
                if row % 2 == 0:
                    trans = db.DTrans(db.DVector(x, bottom))
                else:
                    trans = db.DTrans(db.DTrans.M0, db.DVector(x, bottom + UNIT_H))
                self.top.insert(db.DCellInstArray(unit.cell_index(), trans))

    def draw_fingers(self):
        dev = self.dev
        top = self.top
        d1, d2 = dev["drain"]
        centre = (d1 + d2) / 2
        for row in range(ROWS):
            for column in range(COLUMNS):
                x = self.x0 + column * PITCH

                # gate tie to the source band
                g1, g2 = dev["gates"]
                kit.box(top, "GatPoly", *self.local(row, x + g1[0], -0.58, x + g2[1], -0.12))
                for left, right in dev["gates"]:
                    mid = x + (left + right) / 2
                    kit.box(top, "Cont", *self.local(row, mid - 0.08, -0.50, mid + 0.08, -0.34))

                # Keep the drain finger narrow and off the gates: its sidewall to the
                # source fingers is the largest part of the PAD wiring capacitance.
                left = x + centre - DRAIN_FINGER / 2
                right = x + centre + DRAIN_FINGER / 2
                kit.box(top, "Metal1", *self.local(row, left, 0.0, right, UNIT_H + 0.3))
                n = cuts(top, "Via1", *self.local(row, left, UNIT_H - DRAIN_REACH, right, UNIT_H))
                self.add("drain", "Via1", n)

                # source fingers, widened outwards under the rail stripe only
                for s1, s2 in dev["sources"]:
                    kit.box(top, "Metal1", *self.local(row, x + s1, -0.3, x + s2, SOURCE_REACH))
                    n = cuts(top, "Via1", *self.local(row, x + s1, 0.0, x + s2, SOURCE_REACH))
                    self.add("source", "Via1", n)

    def bands(self):
        """M1 bands between rows: (side, y1, y2) over the units."""
        out = []
        for k in range(ROWS // 2 + 1):
            y = self.y0 + k * PAIR_H
            out.append(("source", y + 0.25, y + SOURCE_BUS - 0.25))
        for k in range(ROWS // 2):
            y = row_bottom(self.y0, 2 * k) + UNIT_H
            out.append(("drain", y + 0.25, y + DRAIN_BUS - 0.25))
        return out

    def stripes(self, bottom, top):
        """M2 and M3 stripes: (side, y1, y2), PAD over the drain bands, rail over the rest."""
        out = []
        for k in range(ROWS // 2 + 1):
            y = self.y0 + k * PAIR_H
            below = y - SOURCE_REACH if k > 0 else bottom
            above = y + SOURCE_BUS + SOURCE_REACH if k < ROWS // 2 else top
            out.append(("source", below, above))
        for k in range(ROWS // 2):
            y = row_bottom(self.y0, 2 * k) + UNIT_H
            out.append(("drain", y - DRAIN_REACH, y + DRAIN_BUS + DRAIN_REACH))
        return out


def draw_stripe(array, side, x1, x2, y1, y2, cut_x1, cut_x2):
    """One stripe on Metal2 and Metal3, with its Via2 short of the strap or spine."""
    for metal in STRIPES:
        kit.box(array.top, metal, x1, y1, x2, y2)
    array.add(side, "Via2", cuts(array.top, "Via2", cut_x1 + END_INSET, y1, cut_x2 - END_INSET, y2))


def tie_frame(top, x1, y1, x2, y2):
    """Metal1 over a tap ring; the kit's taps leave a notch at each corner."""
    inset = 0.08
    kit.box(top, "Metal1", x1 + inset, y1 + inset, x2 - inset, y1 + RING - inset)
    kit.box(top, "Metal1", x1 + inset, y2 - RING + inset, x2 - inset, y2 - inset)
    kit.box(top, "Metal1", x1 + inset, y1 + inset, x1 + RING - inset, y2 - inset)
    kit.box(top, "Metal1", x2 - RING + inset, y1 + inset, x2 - inset, y2 - inset)


def tap_ring(layout, top, tap, x1, y1, x2, y2):
    """A ring of ptap1 or ntap1; the side taps stop short of the end taps."""
    side = kit.pcell(layout, tap, w=f"{RING}u", l=f"{y2 - y1 - 2 * (RING + CORNER_GAP):.3f}u")
    end = kit.pcell(layout, tap, w=f"{x2 - x1:.3f}u", l=f"{RING}u")
    kit.place(top, end, x1, y1)
    kit.place(top, end, x1, y2 - RING)
    kit.place(top, side, x1, y1 + RING + CORNER_GAP)
    kit.place(top, side, x2 - RING, y1 + RING + CORNER_GAP)


def draw_spine(top, x1, y1, x2, y2):
    """A rail spine on Metal2 to TopMetal1; returns its cuts by layer."""
    for metal in SPINE:
        kit.box(top, metal, x1, y1, x2, y2)
    count = {}
    for cut in SPINE_CUTS:
        inset = END_INSET if cut in GROUPS else 0.0
        count[cut] = cuts(top, cut, x1 + inset, y1, x2 - inset, y2)
    return count


def main():
    layout, top = kit.new_layout(CELL)

    # floor plan, left to right: VSS_P spine, D1n, PAD strap, D1p, VDD_P spine
    ring_span = RING + RING_GAP
    y0 = MARGIN + ring_span
    n_x0 = MARGIN + SPINE_W + ring_span
    d1n = Array(top, "n", n_x0, y0)
    strap_x1 = d1n.x1 + ring_span + 1.0
    strap_x2 = strap_x1 + STRAP_W
    p_x0 = strap_x2 + 2.0 + ring_span
    d1p = Array(top, "p", p_x0, y0)
    spine_x1 = d1p.x1 + ring_span + 0.5
    cell_w = spine_x1 + SPINE_W + MARGIN
    bottom = y0 - ring_span
    height_top = y0 + STACK_H + ring_span
    ring_x1 = d1n.x0 - ring_span
    ring_x2 = d1n.x1 + ring_span

    # units, gate ties and fingers
    for array in (d1n, d1p):
        array.draw_units(layout)
        array.draw_fingers()

    # thick-oxide marker over each array
    for array in (d1n, d1p):
        kit.box(top, "ThickGateOx", array.x0 - 0.62, y0 - 0.1, array.x1 + 0.62, y0 + STACK_H + 0.1)

    # D1n substrate ties: p+ ring on VSS_P and one strip in every source band
    tie_frame(top, ring_x1, bottom, ring_x2, height_top)
    tap_ring(layout, top, "ptap1", ring_x1, bottom, ring_x2, height_top)
    strip_w = d1n.x1 - d1n.x0 + 0.6
    strip = kit.pcell(layout, "ptap1", w=f"{strip_w:.3f}u", l="0.6u")
    for k in range(ROWS // 2 + 1):
        kit.place(top, strip, d1n.x0 - 0.3, y0 + k * PAIR_H + 0.8)

    # D1p n-well with its n+ ring on VDD_P
    well_x1 = d1p.x0 - ring_span
    well_x2 = d1p.x1 + ring_span
    kit.box(top, "NWell", well_x1 - 0.3, bottom - 0.3, well_x2 + 0.3, height_top + 0.3)
    tie_frame(top, well_x1, bottom, well_x2, height_top)
    tap_ring(layout, top, "ntap1", well_x1, bottom, well_x2, height_top)

    # M1 bands: source bands reach both ring sides, drain bands stay inside
    for array, x1, x2 in ((d1n, ring_x1, ring_x2), (d1p, well_x1, well_x2)):
        for side, y1, y2 in array.bands():
            if side == "source":
                kit.box(top, "Metal1", x1 + 0.2, y1, x2 - 0.2, y2)
                array.add(side, "Via1", cuts(top, "Via1", array.x0 - 0.5, y1, array.x1 + 0.5, y2))
            else:
                kit.box(top, "Metal1", array.x0 - 0.3, y1, array.x1 + 0.3, y2)
                array.add(side, "Via1", cuts(top, "Via1", array.x0 - 0.3, y1, array.x1 + 0.3, y2))

    # stripes: source ones into the rail spine, drain ones into the PAD strap
    left_spine = (MARGIN, MARGIN + SPINE_W)
    right_spine = (spine_x1, spine_x1 + SPINE_W)
    runs = {}
    for array, spine, toward_strap in ((d1n, left_spine, True), (d1p, right_spine, False)):
        for side, y1, y2 in array.stripes(bottom, height_top):
            if side == "source":
                x1, x2 = (spine[0], array.x1 + 0.6) if toward_strap else (array.x0 - 0.6, spine[1])
                cut_x1, cut_x2 = (spine[1], x2) if toward_strap else (x1, spine[0])
            else:
                x1, x2 = (array.x0 - 0.5, strap_x2) if toward_strap else (strap_x1, array.x1 + 0.5)
                cut_x1, cut_x2 = (x1, strap_x1) if toward_strap else (strap_x2, x2)
            draw_stripe(array, side, x1, x2, y1, y2, cut_x1, cut_x2)
            runs.setdefault((array.kind, side), []).append((cut_x2 - cut_x1, y2 - y1))

    # PAD strap on the stripe layers only, from the first drain stripe to the last
    drains = [(y1, y2) for side, y1, y2 in d1n.stripes(bottom, height_top) if side == "drain"]
    strap_y1 = drains[0][0]
    strap_y2 = drains[-1][1]
    for metal in STRIPES:
        kit.box(top, metal, strap_x1, strap_y1, strap_x2, strap_y2)
    cuts(top, "Via2", strap_x1 + END_INSET, strap_y1, strap_x2 - END_INSET, strap_y2)

    # rail spines
    spine_cuts = {
        "n": draw_spine(top, left_spine[0], bottom, left_spine[1], height_top),
        "p": draw_spine(top, right_spine[0], bottom, right_spine[1], height_top),
    }

    # ports: PAD on Metal3, where its current arrives, the rails on TopMetal1
    middle = (bottom + height_top) / 2
    kit.label(top, "Metal3", "PAD", (strap_x1 + strap_x2) / 2, middle, size=2.0)
    kit.label(top, "TopMetal1", "VSS_P", sum(left_spine) / 2, middle, size=2.0)
    kit.label(top, "TopMetal1", "VDD_P", sum(right_spine) / 2, middle, size=2.0)

    kit.write(layout, top)

    # discharge path, from the port labels outwards
    # Every strap picks up its current evenly along its length, so its far end sees half the end-to-end drop.
    even = 0.5
    contacts = count_contacts(layout, d1n, d1p)
    figures = {}
    for array, name in ((d1n, "vss_to_pad_ohm"), (d1p, "pad_to_vdd_ohm")):
        parts = {
            "pad strap": even * sheet_ohm(STRIPES, (strap_y2 - strap_y1) / 2, STRAP_W, 2),
            "rail spine": even * sheet_ohm(SPINE, (height_top - bottom) / 2, SPINE_W, 2),
        }
        # the stripes bring their current in on both Metal2 and Metal3, so the spine's Via2 is not in series
        for cut, count in spine_cuts[array.kind].items():
            if cut != "Via2":
                parts[f"spine {cut}"] = pr.cuts_ohm(cut, count)
        for side in ("drain", "source"):
            stripes = runs[(array.kind, side)]
            parts[f"{side} stripes"] = even * parallel(*[sheet_ohm(STRIPES, length, width) for length, width in stripes])
            parts[f"{side} Cont"] = pr.cuts_ohm("Cont", contacts[array.kind][side])
            for cut, count in array.count[side].items():
                parts[f"{side} {cut}"] = pr.cuts_ohm(cut, count)
        units = COLUMNS * ROWS
        parts["drain fingers"] = even * pr.strap_ohm("Metal1", UNIT_H - DRAIN_REACH, DRAIN_FINGER, units)
        parts["source fingers"] = even * pr.strap_ohm("Metal1", UNIT_H - SOURCE_REACH, array.dev["pcell_metal"], 2 * units)
        figures[name] = pr.series(*parts.values())
        print(f"{name} = {figures[name]:.4f}")
        for part, ohm in parts.items():
            where, cut = part.split()
            count = ""
            if cut in pr.CUT_OHM:
                if where == "spine":
                    count = f" ({spine_cuts[array.kind][cut]} cuts)"
                elif cut == "Cont":
                    count = f" ({contacts[array.kind][where]} cuts)"
                else:
                    count = f" ({array.count[where][cut]} cuts)"
            print(f"  {part}: {1000 * ohm:.2f} mOhm{count}")
    pr.write_figures(os.path.join(kit.ROOT, "build", "gds", f"{CELL}.path"), figures)
    print(f"{CELL}: {cell_w:.1f} x {height_top + MARGIN:.1f} um")


if __name__ == "__main__":
    main()
