"""Primary pad pair: D1n and D1p arrays on either side of the PAD strap."""

import math
import os
import sys

import kit
from kit import db

sys.path.insert(0, os.path.join(kit.ROOT, "scripts"))
import current_density as cd  # noqa: E402
import path_measure as pm  # noqa: E402
import path_parts as pp  # noqa: E402
import path_resistance as pr  # noqa: E402

CELL = "pad_primary"

# unit arrays: columns by rows of units, rows in mirrored pairs
D1N_SIZE = (10, 10)
D1P_SIZE = (11, 10)
PITCH = 3.2
UNIT_H = 5.0
SOURCE_BUS = 2.2
DRAIN_BUS = 2.0
PAIR_H = 2 * UNIT_H + SOURCE_BUS + DRAIN_BUS

# peak of a 2000 V HBM zap
ZAP_MA = 1330.0

# Every PAD shape couples to the rails, so the PAD stripes only reach a little way
# into the rows and keep a wide gap to the rail stripes. The rail stripes take the
# rest of each row, where they cost nothing at PAD.
DRAIN_REACH = 0.75
STRIPE_GAP = 1.5
SOURCE_REACH = UNIT_H - DRAIN_REACH - STRIPE_GAP
# The drain finger fits between the gates at 0.29 um. Near the drain band, where it
# carries most of a unit's current, it is twice as wide and overlaps the gates.
DRAIN_FINGER = 0.29
DRAIN_WIDE = 0.58
WIDE_FROM = 3.5
STRIPES = ["Metal2", "Metal3"]

# Double rings: an inner ring RING_GAP from the array, an outer one RING_SPACE beyond it.
# The ntap's buried layer reaches 0.24 um past its diffusion and must keep 0.5 um from P+ (NBL.f).
RING = 1.0
RING_GAP = 1.2
RING_SPACE = 0.8
# ring ties on Metal4 and Metal5 run along the top and bottom, past the outer rings
BAR_EDGE = 1.5
SPINE_CLEAR = 0.8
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


def unit_contacts(layout, array):
    """Drain and source contacts of one unit, and the share of each finger's contacts beyond its narrow part."""
    unit = layout.cell(array.unit_index)
    d1, d2 = array.dev["drain"]
    drain = source = drain_narrow = source_narrow = 0
    for shape in unit.shapes(kit.layer(layout, "Cont")).each():
        centre = shape.dbbox().center()
        if d1 < centre.x < d2:
            drain += 1
            drain_narrow += centre.y < WIDE_FROM
        else:
            source += 1
            source_narrow += centre.y > SOURCE_REACH
    return {"drain": drain, "source": source,
            "drain_narrow": drain_narrow / drain, "source_narrow": source_narrow / source}


class Array:
    """One D1 array: units, gate ties, M1 fingers and bands, Via1, and its stripes."""

    def __init__(self, top, kind, size, x0, y0):
        self.top = top
        self.kind = kind
        self.dev = DEVICES[kind]
        self.columns, self.rows = size
        if self.rows % 2:
            raise ValueError(f"D1{kind}: rows come in mirrored pairs, got {self.rows}")
        self.units = self.columns * self.rows
        self.x0 = x0
        self.y0 = y0
        self.x1 = x0 + (self.columns - 1) * PITCH + self.dev["active"]
        self.height = self.rows // 2 * PAIR_H + SOURCE_BUS
        self.count = {"drain": {}, "source": {}}

    def row_bottom(self, row):
        return self.y0 + SOURCE_BUS + row // 2 * PAIR_H + row % 2 * (UNIT_H + DRAIN_BUS)

    def local(self, row, x1, y1, x2, y2):
        """A box in unit frame (source edge at 0, drain edge at 5) to the row's frame."""
        bottom = self.row_bottom(row)
        if row % 2 == 0:
            return x1, bottom + y1, x2, bottom + y2
        return x1, bottom + UNIT_H - y2, x2, bottom + UNIT_H - y1

    def add(self, side, cut, n):
        self.count[side][cut] = self.count[side].get(cut, 0) + n

    def draw_units(self, layout):
        dev = self.dev
        unit = kit.pcell(layout, dev["pcell"], w="10u", l=dev["l"], ng=2)
        self.unit_index = unit.cell_index()
        for row in range(self.rows):
            bottom = self.row_bottom(row)
            for column in range(self.columns):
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
        for row in range(self.rows):
            for column in range(self.columns):
                x = self.x0 + column * PITCH

                # gate tie to the source band
                g1, g2 = dev["gates"]
                kit.box(top, "GatPoly", *self.local(row, x + g1[0], -0.58, x + g2[1], -0.12))
                for left, right in dev["gates"]:
                    mid = x + (left + right) / 2
                    kit.box(top, "Cont", *self.local(row, mid - 0.08, -0.50, mid + 0.08, -0.34))

                # Keep the drain finger narrow and off the gates where it can: its sidewall to
                # the source fingers and its overlap of the gates are most of the PAD wiring.
                left = x + centre - DRAIN_FINGER / 2
                right = x + centre + DRAIN_FINGER / 2
                kit.box(top, "Metal1", *self.local(row, left, 0.0, right, UNIT_H + 0.3))
                kit.box(top, "Metal1", *self.local(row, x + centre - DRAIN_WIDE / 2, WIDE_FROM,
                                                   x + centre + DRAIN_WIDE / 2, UNIT_H + 0.3))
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
        for k in range(self.rows // 2 + 1):
            y = self.y0 + k * PAIR_H
            out.append(("source", y + 0.25, y + SOURCE_BUS - 0.25))
        for k in range(self.rows // 2):
            y = self.row_bottom(2 * k) + UNIT_H
            out.append(("drain", y + 0.25, y + DRAIN_BUS - 0.25))
        return out

    def stripes(self, bottom, top):
        """M2 and M3 stripes: (side, y1, y2, rows fed), PAD over the drain bands, rail over the rest."""
        out = []
        last = self.rows // 2
        for k in range(last + 1):
            y = self.y0 + k * PAIR_H
            below = y - SOURCE_REACH if k > 0 else bottom
            above = y + SOURCE_BUS + SOURCE_REACH if k < last else top
            out.append(("source", below, above, 1 if k in (0, last) else 2))
        for k in range(last):
            y = self.row_bottom(2 * k) + UNIT_H
            out.append(("drain", y - DRAIN_REACH, y + DRAIN_BUS + DRAIN_REACH, 2))
        return out


def draw_stripe(array, side, x1, x2, y1, y2, cut_x1, cut_x2):
    """One stripe on Metal2 and Metal3, with its Via2 short of the strap or spine."""
    for metal in STRIPES:
        kit.box(array.top, metal, x1, y1, x2, y2)
    n = cuts(array.top, "Via2", cut_x1 + END_INSET, y1, cut_x2 - END_INSET, y2)
    array.add(side, "Via2", n)
    return n


def ring_stack(top, metals, x1, x2, y1, y2):
    """Cuts from a ring's Metal1 up to the last of metals, over one side of the ring."""
    layers = ["Metal1"] + metals
    inset = 0.08
    for metal in metals[:-1]:
        kit.box(top, metal, x1, y1 + inset, x2, y2 - inset)
    for lower, upper in zip(layers, layers[1:]):
        cut = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}[lower]
        cuts(top, cut, x1 + END_INSET, y1 + inset, x2 - END_INSET, y2 - inset)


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

    # floor plan, left to right: VSS_P spine, D1n, PAD strap, D1p, VDD_P spine.
    # The outer rings' far sides lie under the spines.
    ring_span = RING + RING_GAP
    double_span = ring_span + RING_SPACE + RING
    bottom = MARGIN
    y0 = bottom + BAR_EDGE + double_span
    left_spine = (MARGIN, MARGIN + SPINE_W)
    d1n = Array(top, "n", D1N_SIZE, left_spine[1] + ring_span, y0)
    strap_x1 = d1n.x1 + double_span + 1.0
    strap_x2 = strap_x1 + STRAP_W
    d1p = Array(top, "p", D1P_SIZE, strap_x2 + 2.0 + double_span, y0)
    spine_x1 = d1p.x1 + ring_span + 0.5
    right_spine = (spine_x1, spine_x1 + SPINE_W)
    cell_w = right_spine[1] + MARGIN

    # both arrays' rings as tall as the taller array
    stack_h = max(d1n.height, d1p.height)
    ring_y1 = y0 - ring_span
    ring_y2 = y0 + stack_h + ring_span
    height_top = ring_y2 + RING_SPACE + RING + BAR_EDGE
    n_inner = (d1n.x0 - ring_span, ring_y1, d1n.x1 + ring_span, ring_y2)
    p_inner = (d1p.x0 - ring_span, ring_y1, d1p.x1 + ring_span, ring_y2)
    n_outer = kit.grown(n_inner, RING_SPACE + RING)
    p_outer = kit.grown(p_inner, RING_SPACE + RING)

    # units, gate ties and fingers
    for array in (d1n, d1p):
        array.draw_units(layout)
        array.draw_fingers()

    # thick-oxide marker over each array
    for array in (d1n, d1p):
        kit.box(top, "ThickGateOx", array.x0 - 0.62, y0 - 0.1, array.x1 + 0.62, y0 + array.height + 0.1)

    # substrate ties on VSS_P: D1n's p+ ring and its strips in every source band, D1p's outer p+ ring
    kit.tap_ring(layout, top, "ptap1", *n_inner)
    strip_w = d1n.x1 - d1n.x0 + 0.6
    strip = kit.pcell(layout, "ptap1", w=f"{strip_w:.3f}u", l="0.6u")
    for k in range(d1n.rows // 2 + 1):
        kit.place(top, strip, d1n.x0 - 0.3, y0 + k * PAIR_H + 0.8)
    kit.tap_ring(layout, top, "ptap1", *p_outer)

    # well ties on VDD_P: the n-well ring around D1n, and D1p's n+ ring inside its well
    kit.tap_ring(layout, top, "ntap1", *n_outer)
    kit.well_ring(top, *n_outer)
    kit.tap_ring(layout, top, "ntap1", *p_inner)
    kit.box(top, "NWell", *kit.grown(p_inner, kit.WELL_EDGE))

    for ring in (n_inner, n_outer, p_inner, p_outer):
        kit.tie_frame(top, *ring)

    # M1 bands: source bands reach both sides of the inner ring, drain bands stay inside
    for array, ring in ((d1n, n_inner), (d1p, p_inner)):
        for side, y1, y2 in array.bands():
            if side == "source":
                kit.box(top, "Metal1", ring[0] + 0.2, y1, ring[2] - 0.2, y2)
                array.add(side, "Via1", cuts(top, "Via1", array.x0 - 0.5, y1, array.x1 + 0.5, y2))
            else:
                kit.box(top, "Metal1", array.x0 - 0.3, y1, array.x1 + 0.3, y2)
                array.add(side, "Via1", cuts(top, "Via1", array.x0 - 0.3, y1, array.x1 + 0.3, y2))

    # stripes: source ones into the rail spine, drain ones into the PAD strap.
    # The end stripes stop at the inner ring, leaving the outer ring to its ties.
    runs = {}
    for array, spine, toward_strap in ((d1n, left_spine, True), (d1p, right_spine, False)):
        for side, y1, y2, rows in array.stripes(ring_y1, ring_y2):
            if side == "source":
                x1, x2 = (spine[0], array.x1 + 0.6) if toward_strap else (array.x0 - 0.6, spine[1])
                cut_x1, cut_x2 = (spine[1], x2) if toward_strap else (x1, spine[0])
            else:
                x1, x2 = (array.x0 - 0.5, strap_x2) if toward_strap else (strap_x1, array.x1 + 0.5)
                cut_x1, cut_x2 = (x1, strap_x1) if toward_strap else (strap_x2, x2)
            via2 = draw_stripe(array, side, x1, x2, y1, y2, cut_x1, cut_x2)
            # the part beyond the array carries the stripe's whole current
            exits_high = toward_strap == (side == "drain")
            feed = (array.x1, cut_x2) if exits_high else (cut_x1, array.x0)
            runs.setdefault((array.kind, side), []).append(
                dict(feed=feed, pickup=(array.x0, array.x1), cuts=(cut_x1, cut_x2), y=(y1, y2),
                     full_at="high" if exits_high else "low", width=y2 - y1, rows=rows, via2=via2))

    # PAD strap on the stripe layers only, from the first drain stripe to the last
    drains = [(y1, y2) for array in (d1n, d1p) for side, y1, y2, _ in array.stripes(ring_y1, ring_y2)
              if side == "drain"]
    strap_y1 = min(y1 for y1, _ in drains)
    strap_y2 = max(y2 for _, y2 in drains)
    for metal in STRIPES:
        kit.box(top, metal, strap_x1, strap_y1, strap_x2, strap_y2)
    cuts(top, "Via2", strap_x1 + END_INSET, strap_y1, strap_x2 - END_INSET, strap_y2)

    # rail spines
    spine_cuts = {
        "n": draw_spine(top, left_spine[0], bottom, left_spine[1], height_top),
        "p": draw_spine(top, right_spine[0], bottom, right_spine[1], height_top),
    }

    # Outer ring ties along the top and bottom: VDD_P on Metal4 from its spine to D1n's
    # n-well ring, VSS_P on Metal5 from its spine to D1p's p+ ring. Over D1p the Metal4
    # bar stops at the inner ring to clear the VSS_P cut stack on the outer one.
    n_stack = (left_spine[1] + SPINE_CLEAR, n_outer[2])
    p_stack = (p_outer[0], right_spine[0] - SPINE_CLEAR)
    vdd_turn = p_outer[0] - 1.0
    inward = -(ring_span + SOURCE_BUS)
    band_b = (RING_SPACE, RING_SPACE + RING)
    edge = RING_SPACE + RING + BAR_EDGE
    for outward in (lambda d: ring_y2 + d, lambda d: ring_y1 - d):
        def span(near, far):
            return sorted((outward(near), outward(far)))

        kit.box(top, "Metal4", n_stack[0], span(inward, 0)[0], right_spine[0] + 1.0, span(inward, 0)[1])
        kit.box(top, "Metal4", n_stack[0], span(0, edge)[0], vdd_turn, span(0, edge)[1])
        kit.box(top, "Metal5", left_spine[1] - 1.0, span(inward, edge)[0], p_stack[1], span(inward, edge)[1])
        ring_stack(top, ["Metal2", "Metal3", "Metal4"], *n_stack, *span(*band_b))
        ring_stack(top, ["Metal2", "Metal3", "Metal4", "Metal5"], *p_stack, *span(*band_b))

    # ports: PAD on Metal3 at the middle of its strap, where the pad frame feeds it; the rails on TopMetal1
    middle = (bottom + height_top) / 2
    kit.label(top, "Metal3", "PAD", (strap_x1 + strap_x2) / 2, (strap_y1 + strap_y2) / 2, size=2.0)
    kit.label(top, "TopMetal1", "VSS_P", sum(left_spine) / 2, middle, size=2.0)
    kit.label(top, "TopMetal1", "VDD_P", sum(right_spine) / 2, middle, size=2.0)

    kit.write(layout, top)
    print(f"{CELL}: {cell_w:.1f} x {height_top + MARGIN:.1f} um")

    contacts = {array.kind: unit_contacts(layout, array) for array in (d1n, d1p)}
    spines = {"n": db.DBox(left_spine[0], bottom, left_spine[1], height_top),
              "p": db.DBox(right_spine[0], bottom, right_spine[1], height_top)}
    gds = os.path.join(kit.ROOT, "build", "gds", f"{CELL}.gds")
    path_figures(gds, d1n, d1p, runs, db.DBox(strap_x1, strap_y1, strap_x2, strap_y2), spines)
    current_figures(d1n, d1p, runs, spine_cuts, contacts)


def halves(drawn, net, metals, box, middle):
    """A strap fed at its middle: two halves side by side, each picking up its current evenly."""
    lower = db.DBox(box.left, box.bottom, box.right, middle)
    upper = db.DBox(box.left, middle, box.right, box.top)
    return pp.parallel(drawn.run(net, [(metal, lower) for metal in metals], "y", "high", pickup=True),
                       drawn.run(net, [(metal, upper) for metal in metals], "y", "low", pickup=True))


def path_figures(gds, d1n, d1p, runs, strap_box, spines):
    """Discharge path from each port to the farthest unit, with its temperature coefficient.

    The windows come from the floor plan; every width and cut count is read back from the written cell.
    """
    drawn = pm.Drawn(gds)
    pad = drawn.net("PAD")
    _, pad_point = drawn.port("PAD")
    figures = {}
    for array, name, rail in ((d1n, "vss_to_pad", "VSS_P"), (d1p, "pad_to_vdd", "VDD_P")):
        net = drawn.net(rail)
        port_metal, port_point = drawn.port(rail)
        spine = spines[array.kind]
        nets = {"drain": pad, "source": net}
        parts, counts = {}, {}

        # The spine is the port's metal and those tied below it by cuts over the spine. The stripes
        # bring their current in on both their metals, so only the cuts above the higher of them are
        # in series, up to the port's metal.
        stack = [port_metal]
        while stack[-1] != "Metal1":
            below = pm.METALS[pm.METALS.index(stack[-1]) - 1]
            if drawn.count(net, pm.cuts_between(below, stack[-1])[0], spine) < 1:
                break
            stack.append(below)
        entries = [metal for metal in STRIPES if metal in stack]
        if not entries:
            raise pm.MeasureError(f"{rail}: the spine reaches none of the stripes' metals")
        for cut in pm.cuts_between(entries[-1], port_metal):
            parts[f"spine {cut}"], counts[f"spine {cut}"] = drawn.cuts(net, cut, spine)

        parts["pad strap"] = halves(drawn, pad, STRIPES, strap_box, pad_point.y)
        parts["rail spine"] = halves(drawn, net, [metal for metal in SPINE if metal in stack], spine, port_point.y)

        # units, with a little room beyond the array for the source bands' Via1
        window = db.DBox(array.x0 - 1.0, array.y0, array.x1 + 1.0, array.y0 + array.height)
        diffusion = drawn.region("Activ") & drawn.region("pSD") if array.kind == "p" else \
            drawn.region("Activ") - drawn.region("pSD")
        for side in ("drain", "source"):
            stripes, via2 = [], 0
            for run in runs[(array.kind, side)]:
                y1, y2 = run["y"]
                pickup, feed = [[(metal, db.DBox(x1, y1, x2, y2)) for metal in STRIPES]
                                for x1, x2 in (run["pickup"], run["feed"])]
                stripe = drawn.run(nets[side], pickup, "x", run["full_at"], pickup=True)
                if run["feed"][1] > run["feed"][0]:
                    stripe = pp.series(stripe, drawn.run(nets[side], feed, "x", run["full_at"]))
                stripes.append(stripe)
                via2 += drawn.count(nets[side], "Via2", db.DBox(run["cuts"][0], y1, run["cuts"][1], y2))
            parts[f"{side} stripes"] = pp.parallel(*stripes)
            parts[f"{side} Cont"], counts[f"{side} Cont"] = drawn.cuts(nets[side], "Cont", window, diffusion)
            parts[f"{side} Via1"], counts[f"{side} Via1"] = drawn.cuts(nets[side], "Via1", window)
            if via2 < 1:
                raise pm.MeasureError(f"D1{array.kind}: no {side} stripe has Via2")
            parts[f"{side} Via2"], counts[f"{side} Via2"] = pp.cuts("Via2", via2), via2

        # Each unit's drain finger gathers its contacts evenly up to its Via1, and each source
        # finger gathers those beyond its widened part.
        fingers = {"drain": [], "source": []}
        centre = sum(array.dev["drain"]) / 2
        for row in range(array.rows):
            near, far = ("high", "low") if row % 2 == 0 else ("low", "high")
            for column in range(array.columns):
                x = array.x0 + column * PITCH
                box = db.DBox(*array.local(row, x + centre - DRAIN_WIDE / 2, 0.0, x + centre + DRAIN_WIDE / 2,
                                           UNIT_H - DRAIN_REACH))
                fingers["drain"].append(drawn.run(pad, [("Metal1", box)], "y", near, pickup=True))
                for s1, s2 in array.dev["sources"]:
                    box = db.DBox(*array.local(row, x + s1, SOURCE_REACH, x + s2, UNIT_H))
                    fingers["source"].append(drawn.run(net, [("Metal1", box)], "y", far, pickup=True))
        parts["drain fingers"] = pp.parallel(*fingers["drain"])
        parts["source fingers"] = pp.parallel(*fingers["source"])

        total = pp.series(*parts.values())
        figures[f"{name}_ohm"] = total.ohm
        figures[f"{name}_tc1_ppm"] = total.tc1_ppm
        print(f"{name}_ohm = {total.ohm:.4f}, tc1 {total.tc1_ppm:.0f} ppm/K")
        for part, value in parts.items():
            note = f" ({counts[part]} cuts)" if part in counts else ""
            print(f"  {part}: {1000 * value.ohm:.2f} mOhm, {value.tc1_ppm:.0f} ppm/K{note}")
    pr.write_figures(os.path.join(kit.ROOT, "build", "gds", f"{CELL}.path"), figures)


def current_figures(d1n, d1p, runs, spine_cuts, contacts):
    """Worst current density of each layer at the zap's peak, all of it through one array."""
    tally = cd.Tally()
    half = ZAP_MA / 2
    tally.lines("pad strap, from its middle", STRIPES, half, STRAP_W)
    tally.lines("rail spine, from its middle", SPINE, half, SPINE_W)
    tally.line("rail spine at its port", "TopMetal1", half, SPINE_W)
    for array in (d1n, d1p):
        name = f"D1{array.kind}"
        unit_ma = ZAP_MA / array.units
        dev = array.dev
        source_w = dev["sources"][0][1] - dev["sources"][0][0]
        # A finger carries, at any point, the current of the contacts beyond it.
        tally.line(f"{name} drain finger", "Metal1", unit_ma, DRAIN_WIDE)
        tally.line(f"{name} drain finger, narrow part", "Metal1",
                   unit_ma * contacts[array.kind]["drain_narrow"], DRAIN_FINGER)
        tally.line(f"{name} source finger", "Metal1", unit_ma / 2, source_w)
        tally.line(f"{name} source finger, narrow part", "Metal1",
                   unit_ma / 2 * contacts[array.kind]["source_narrow"], dev["pcell_metal"])
        # a band meets the units of two rows in each column
        for side, y1, y2 in array.bands()[:1] + array.bands()[-1:]:
            tally.line(f"{name} {side} band", "Metal1", 2 * unit_ma, y2 - y1)
        for side in ("drain", "source"):
            tally.cuts(f"{name} {side} contacts of a unit", "Cont", unit_ma, contacts[array.kind][side])
            tally.cuts(f"{name} {side} Via1 of a unit", "Via1", unit_ma,
                       array.count[side]["Via1"] / array.units)
            for run in runs[(array.kind, side)]:
                stripe_ma = unit_ma * array.columns * run["rows"]
                tally.lines(f"{name} {side} stripe", STRIPES, stripe_ma, run["width"])
                tally.cuts(f"{name} {side} stripe Via2", "Via2", stripe_ma, run["via2"])
        for cut, count in spine_cuts[array.kind].items():
            if cut != "Via2":
                tally.cuts(f"D1{array.kind} spine {cut}", cut, ZAP_MA, count)

    print(f"current density at {ZAP_MA / 1000:.2f} A:")
    for row in tally.report():
        print(row)
    pr.write_figures(os.path.join(kit.ROOT, "build", "gds", f"{CELL}.current"), tally.figures())


if __name__ == "__main__":
    main()
