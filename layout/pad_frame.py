"""Pad frame: the kit's bond pad, the primary pair turned on its side, and the rail clamp."""

import os
import sys

import kit
from kit import db

sys.path.insert(0, os.path.join(kit.ROOT, "scripts"))
import current_density as cd  # noqa: E402
import path_measure as pm  # noqa: E402
import path_parts as pp  # noqa: E402
import path_resistance as pr  # noqa: E402

CELL = "pad_frame"

# peak of a 2000 V HBM zap
ZAP_MA = 1330.0

PAD_GAP = 16.0
# between the primary pair and the clamp, where the VDD strips gather
COLLECTOR = 20.0
# TM2.bR asks 5 um beside a TopMetal2 line wider than 5 um over a 50 um run; 1 um spare
CLEAR = 6.0
# TM2.b
TM2_SPACE = 2.0
# TM1.b, with margin
TM1_SPACE = 1.9

# TopMetal2 wider than 30 um needs slits (Slt.c), and no slit may lie on a capacitor (Slt.e1),
# so the straps cross the clamp's capacitors as strips of 29 um and carry slits only elsewhere.
STRIP = 29.0
LAST_STRIP = 5.0
# Every plate of 35 by 35 um needs 6% of slits (Slt.i). Slits of 5 um at 13 um leave about 10%
# between the via fields, and 7% of the PAD plate even with the bond pad counted in it.
SLIT = 5.0
SLIT_PITCH = 13.0
SLIT_MARGIN = 1.0
SLIT_DATATYPE = 24
SLIT_REACH = 15.0
# TopMetal1 beside each spine and under the feed's landing, for more TopVia2
TM1_BESIDE = 27.0
LANDING_TM1 = 6.0
# Pad.fR: metal leaving the bond pad runs on for 7 um; the pad's own outline is 5 nm larger
PAD_EXIT = 8.0
MIM = (36, 0)

# cut size, space and metal enclosure
CUT = {
    "Via3": (0.19, 0.22, 0.05), "Via4": (0.19, 0.22, 0.05),
    "TopVia1": (0.42, 0.42, 0.42), "TopVia2": (0.9, 1.06, 0.5),
}
# Via3 and Via4 go in columns of three, as in pad_primary: larger square blocks
# need 0.29 um spacing (V*.b1), and that check runs for hours on large fields.
GROUP = 3
GROUP_GAP = 0.32
END_INSET = 0.3
LANDING = [("Via3", "Metal4"), ("Via4", "Metal5"), ("TopVia1", "TopMetal1"), ("TopVia2", None)]

# the kit's bond pad with its own stack, Metal3 to TopMetal2: one down to Metal1 adds about 58 fF at PAD
BONDPAD = dict()

NAMES = {number: name for name, number in kit.LAYERS.items()}


class FrameError(Exception):
    pass


def um(box):
    return box.to_dtype(0.001) if isinstance(box, db.Box) else box


def dbu(box):
    return db.Region(db.Box.from_dbox(box * 1000))


def point(position):
    return db.Point.from_dpoint(position * 1000)


class Child:
    """A drawn cell read from build/gds, with its ports and its shapes by layer."""

    def __init__(self, layout, name):
        path = os.path.join(kit.ROOT, "build", "gds", f"{name}.gds")
        if not os.path.isfile(path):
            raise FrameError(f"{path} is missing; make the cell first")
        source = db.Layout()
        source.read(path)
        tops = list(source.top_cells())
        if len(tops) != 1 or tops[0].name != name:
            raise FrameError(f"{path}: expected the one top cell {name}, found {[c.name for c in tops]}")
        self.cell = layout.create_cell(name)
        self.cell.copy_tree(tops[0])
        self.name = name
        self.trans = db.DTrans()

        self.ports = {}
        for index in source.layer_indexes():
            info = source.get_info(index)
            if info.datatype != kit.TEXT_DATATYPE:
                continue
            for shape in tops[0].shapes(index).each():
                if shape.is_text():
                    layer = NAMES.get((info.layer, 0))
                    if layer is None:
                        raise FrameError(f"{name}: port {shape.text_string} on unknown layer {info}")
                    self.ports[shape.text_string] = (layer, db.DPoint(shape.dtext.x, shape.dtext.y))

    def region(self, layer):
        """Shapes of one layer (a name or a GDS pair), merged, in the frame's coordinates."""
        layout = self.cell.layout()
        index = kit.layer(layout, layer) if isinstance(layer, str) else layout.layer(*layer)
        shapes = db.Region(self.cell.begin_shapes_rec(index)).merged()
        return shapes.transformed(self.trans.to_itype(layout.dbu))

    def port(self, text):
        if text not in self.ports:
            raise FrameError(f"{self.name} has no port {text} (has {sorted(self.ports)})")
        layer, position = self.ports[text]
        return layer, self.trans * position

    def net_shape(self, text, layer=None):
        """The merged polygon of a port's own layer (or another layer) under its label."""
        own, position = self.port(text)
        found = [polygon for polygon in self.region(layer or own).each() if polygon.inside(point(position))]
        if len(found) != 1:
            raise FrameError(f"{self.name}: {len(found)} shapes under port {text} on {layer or own}")
        return found[0]

    def bbox(self):
        return self.cell.dbbox().transformed(self.trans)


def opened(polygon, along_x, depth):
    """Parts of a polygon at least 2 depth long in one direction; strips across it drop out."""
    dx, dy = (depth, 0) if along_x else (0, depth)
    region = db.Region(polygon)
    # both offsets and the corner mode, or KLayout reads the second number as the mode
    return region.sized(-round(dx * 1000), -round(dy * 1000), 2).sized(round(dx * 1000), round(dy * 1000), 2)


def long_part(polygon, along_x, depth, at=None):
    """Boxes of the long parts of a polygon; with at, the one part under that point."""
    parts = list(opened(polygon, along_x, depth).each())
    if at is not None:
        parts = [part for part in parts if part.inside(point(at))]
        if len(parts) != 1:
            raise FrameError(f"{len(parts)} long parts under {at}")
    return [um(part.bbox()) for part in parts]


def grouped_offsets(count, size, space):
    offsets = []
    x = 0.0
    for i in range(count):
        offsets.append(x)
        x += size + (GROUP_GAP if (i + 1) % GROUP == 0 else space)
    return offsets


def cuts(top, name, box):
    """A centred array of cuts inside a box (um); returns the count."""
    size, space, inset = CUT[name]
    x1, y1, x2, y2 = box.left + inset, box.bottom + inset, box.right - inset, box.top - inset
    grouped = name in ("Via3", "Via4")
    if grouped:
        x1, x2 = x1 + END_INSET, x2 - END_INSET

    def offsets(count):
        return grouped_offsets(count, size, space) if grouped else [i * (size + space) for i in range(count)]

    columns = 0
    while offsets(columns + 1)[-1] + size <= x2 - x1 + 1e-9:
        columns += 1
    rows = int((y2 - y1 + space) / (size + space) + 1e-9)
    if columns < 1 or rows < 1:
        return 0
    xs = offsets(columns)
    x0 = (x1 + x2 - xs[-1] - size) / 2
    y0 = (y1 + y2 - rows * (size + space) + space) / 2
    for dx in xs:
        for j in range(rows):
            x = round((x0 + dx) * 200) / 200
            y = round((y0 + j * (size + space)) * 200) / 200
            kit.box(top, name, x, y, x + size, y + size)
    return columns * rows


def rect(top, layer, box):
    kit.box(top, layer, box.left, box.bottom, box.right, box.top)


def slits(top, metal, keepout, fields):
    """Slits wherever one fits inside metal that holds a 2 SLIT_REACH square, off the keep-out region.

    A row runs just outside each via field first, so that no field leaves a band wider than
    itself without slits, and a fixed grid fills the rest. Narrower metal needs no slits, and
    each one there would only add resistance.
    """
    margin = round(SLIT_MARGIN * 1000) + 50
    reach = round(SLIT_REACH * 1000)
    allowed = (metal.sized(-reach).sized(reach) & metal.sized(-round(SLIT_MARGIN * 1000))) - \
        keepout.sized(round(SLIT_MARGIN * 1000))
    pitch = round(SLIT_PITCH * 1000)
    size = round(SLIT * 1000)
    candidates = []
    for field in fields.each():
        box = field.bbox()
        for x in range(box.left, box.right, pitch):
            candidates.append(db.Box(x, box.top + margin, x + size, box.top + margin + size))
            candidates.append(db.Box(x, box.bottom - margin - size, x + size, box.bottom - margin))
        for y in range(box.bottom, box.top, pitch):
            candidates.append(db.Box(box.right + margin, y, box.right + margin + size, y + size))
            candidates.append(db.Box(box.left - margin - size, y, box.left - margin, y + size))
    area = metal.bbox()
    for x in range(area.left // pitch * pitch, area.right, pitch):
        for y in range(area.bottom // pitch * pitch, area.top, pitch):
            candidates.append(db.Box(x, y, x + size, y + size))

    # slits keep 2 um apart, so that none merge
    drawn = db.Region()
    taken = db.Region()
    for box in candidates:
        slit = db.Region(box)
        if (slit - allowed).is_empty() and (slit & taken).is_empty():
            drawn.insert(box)
            taken.insert(box.enlarged(2000, 2000))
    top.shapes(kit.layer(top.layout(), "TopMetal2", SLIT_DATATYPE)).insert(drawn)
    return drawn


def turn_on_side(primary):
    """Rotation that lays the rail spines along x, VSS_P below VDD_P."""
    for rotation in (db.DTrans.R0, db.DTrans.R90, db.DTrans.R180, db.DTrans.R270):
        primary.trans = db.DTrans(rotation, db.DVector())
        vss = um(primary.net_shape("VSS_P").bbox())
        vdd = um(primary.net_shape("VDD_P").bbox())
        if vss.width() > vss.height() and vss.top < vdd.bottom:
            return
    raise FrameError("pad_primary's rail spines are not two parallel bars")


def free_band(mim, x1, x2, around):
    """The span of y at which no capacitor lies between x1 and x2, around a given y."""
    column = (mim & dbu(db.DBox(x1, around - 1000, x2, around + 1000))).merged()
    below = [um(p.bbox()).top for p in column.each() if um(p.bbox()).top <= around]
    above = [um(p.bbox()).bottom for p in column.each() if um(p.bbox()).bottom >= around]
    if not below or not above:
        raise FrameError(f"the clamp has no capacitor row below and above y = {around}")
    return max(below), min(above)


def main():
    layout, top = kit.new_layout(CELL)
    primary = Child(layout, "pad_primary")
    clamp = Child(layout, "clamp")
    pad = kit.pcell(layout, "bondpad", **BONDPAD)
    pad_radius = pad.dbbox().width() / 2

    # clamp at the origin: each rail's bar and stripes, found as the long parts of its TopMetal2
    clamp_box = clamp.bbox()
    bars, stripes = {}, {}
    for net in ("VDD", "VSS"):
        layer, position = clamp.port(net)
        if layer != "TopMetal2":
            raise FrameError(f"clamp port {net} is on {layer}, not TopMetal2")
        shape = clamp.net_shape(net)
        bars[net], = long_part(shape, True, 20.0, at=position)
        stripes[net] = sorted(box.center().x for box in long_part(shape, False, 20.0))
        if not stripes[net]:
            raise FrameError(f"clamp: no {net} stripes from the bar")
    if not bars["VSS"].top < bars["VDD"].bottom:
        raise FrameError("clamp: the VSS bar is not below the VDD bar")
    edge = bars["VSS"].left
    if bars["VDD"].left != edge:
        raise FrameError("clamp: the bars do not start at the same x")
    mim = clamp.region(MIM)
    band = free_band(mim, clamp_box.left, edge, bars["VSS"].center().y)

    # VSS crosses the side column in the gap between capacitor rows, level with its bar;
    # VDD crosses above it in strips that land on the VDD bar and the first VDD stripe
    # its TopMetal1 and Metal5 keep clear of the capacitor plate below
    vss_top = band[0] + TM1_SPACE + STRIP
    reach = db.Region(clamp.net_shape("VDD")) & dbu(db.DBox(edge, clamp_box.bottom, edge + 0.01, clamp_box.top))
    vdd_window = [(um(p.bbox()).bottom, um(p.bbox()).top) for p in reach.merged().each()]
    vdd_strips = [db.DBox(clamp_box.left - 1, bars["VDD"].bottom, edge + 1, bars["VDD"].bottom + STRIP)]
    while True:
        top_y = vdd_strips[-1].bottom - CLEAR
        bottom_y = max(top_y - STRIP, vss_top + CLEAR)
        if top_y - bottom_y < LAST_STRIP:
            break
        vdd_strips.append(db.DBox(clamp_box.left - 1, bottom_y, edge + 1, top_y))
    window_low = min(low for low, _ in vdd_window) if vdd_window else None
    if window_low is None or vdd_strips[-1].bottom < window_low:
        raise FrameError("the VDD strips reach below the clamp's first VDD stripe")

    # primary pair on its side, its VSS spine level with the VSS crossing
    turn_on_side(primary)
    spines = {net: um(primary.net_shape(f"{net}_P").bbox()) for net in ("VDD", "VSS")}
    outline = primary.bbox()
    shift = db.DVector(clamp_box.left - COLLECTOR - outline.right, vss_top - STRIP / 2 - spines["VSS"].center().y)
    primary.trans = db.DTrans(shift) * primary.trans
    spines = {net: um(primary.net_shape(f"{net}_P").bbox()) for net in ("VDD", "VSS")}
    outline = primary.bbox()
    if spines["VDD"].bottom < vss_top + CLEAR:
        raise FrameError("pad_primary is too short for its VDD spine to clear the VSS crossing")

    # PAD strap: the long part of PAD's Metal3 under its label, without the drain stripes across it
    _, pad_point = primary.port("PAD")
    strap, = long_part(primary.net_shape("PAD", "Metal3"), True, 5.0, at=pad_point)

    # bond pad left of the primary pair, level with the strap
    pad_centre = db.DPoint(outline.left - PAD_GAP - pad_radius, strap.center().y)
    kit.place(top, pad, pad_centre.x, pad_centre.y)
    for child in (primary, clamp):
        top.insert(db.DCellInstArray(child.cell.cell_index(), child.trans))

    # feed: TopMetal2 from the bond pad over the primary pair to the strap, between the rail plates;
    # its head covers the pad's right half and runs on past every edge it leaves the pad by
    pad_right = pad_centre.x + pad_radius
    feed = db.DBox(pad_right, spines["VSS"].top + CLEAR, strap.right, spines["VDD"].bottom - CLEAR)
    head = db.DBox(pad_centre.x, pad_centre.y - pad_radius - PAD_EXIT, pad_right + PAD_EXIT,
                   pad_centre.y + pad_radius + PAD_EXIT)
    rect(top, "TopMetal2", feed)
    rect(top, "TopMetal2", head)
    # the landing's TopMetal1 reaches a little past the strap to take more TopVia2
    landing = {}
    wide = db.DBox(strap.left, strap.bottom - LANDING_TM1, strap.right, strap.top + LANDING_TM1)
    for cut, metal in LANDING:
        landing[cut] = cuts(top, cut, wide if cut == "TopVia2" else strap)
        if metal:
            rect(top, metal, wide if metal == "TopMetal1" else strap)

    # VDD: a plate over the spine and above, a collector beside the clamp, the strips, and the
    # strip along the bar over the capacitors beyond it
    frame_top = max(clamp_box.top, spines["VDD"].top)
    vdd_plate = db.DBox(spines["VDD"].left, spines["VDD"].bottom, clamp_box.left, frame_top)
    collector = db.DBox(outline.right, vdd_strips[-1].bottom, clamp_box.left, frame_top)
    vdd_bar_strip = db.DBox(edge, bars["VDD"].bottom, bars["VDD"].right, bars["VDD"].bottom + STRIP)
    vdd_shapes = [vdd_plate, collector, vdd_bar_strip] + vdd_strips

    # VSS: a plate over the spine and below, the crossing through the gap between capacitor rows
    # on TopMetal2, TopMetal1 and Metal5, a strip over the capacitor below, and the strip under
    # the bar over the capacitors there
    frame_bottom = min(clamp_box.bottom, spines["VSS"].bottom)
    vss_plate = db.DBox(spines["VSS"].left, frame_bottom, clamp_box.left, spines["VSS"].top)
    crossing = db.DBox(spines["VSS"].right - 1, vss_top - STRIP, edge - CLEAR, vss_top)
    below = db.DBox(clamp_box.left - 1, crossing.bottom - CLEAR - STRIP, edge - CLEAR, crossing.bottom - CLEAR)
    neck = db.DBox(edge - CLEAR, bars["VSS"].bottom, edge + 1, bars["VSS"].top)
    vss_bar_strip = db.DBox(edge - CLEAR - 1, bars["VSS"].top - STRIP, bars["VSS"].right, bars["VSS"].top)
    if not below.top > vss_bar_strip.bottom:
        raise FrameError("the VSS strip over the capacitor misses the strip under the bar")
    vss_shapes = [vss_plate, crossing, below, vss_bar_strip]
    for box in vdd_shapes + vss_shapes:
        rect(top, "TopMetal2", box)
    for metal in ("TopMetal1", "Metal5"):
        rect(top, metal, crossing)
        rect(top, metal, neck)
    # the spine carries its own TopVia1 field, so this one starts at the spine's edge
    cuts(top, "TopVia1", db.DBox(spines["VSS"].right, crossing.bottom, crossing.right, crossing.top))

    # TopMetal1 beside each spine, out of the primary pair, with TopVia2 over it and the spine
    beside = {
        "VDD": db.DBox(spines["VDD"].left, spines["VDD"].bottom, clamp_box.left - 1.5,
                       spines["VDD"].bottom + TM1_BESIDE),
        "VSS": db.DBox(spines["VSS"].left, spines["VSS"].top - TM1_BESIDE, spines["VSS"].right,
                       spines["VSS"].top),
    }
    spine_cuts = {}
    for net, box in beside.items():
        rect(top, "TopMetal1", box)
        spine_cuts[net] = cuts(top, "TopVia2", box)
    cuts(top, "TopVia2", db.DBox(beside["VSS"].right + 1, crossing.bottom, crossing.right, crossing.top))

    # the plates may touch only their own net on TopMetal2, and the landing nothing of the children
    own = {"VDD": clamp.net_shape("VDD"), "VSS": clamp.net_shape("VSS")}
    for net, boxes in (("VDD", vdd_shapes), ("VSS", vss_shapes)):
        drawn = db.Region()
        for box in boxes:
            drawn += dbu(box)
        other = db.Region(own["VSS" if net == "VDD" else "VDD"])
        if not drawn.sized(round(TM2_SPACE * 1000) - 1).interacting(other).is_empty():
            raise FrameError(f"the {net} plates come within {TM2_SPACE} um of the other rail")
    for layer in ("TopMetal1", "Metal5", "Metal4"):
        near = primary.region(layer) + clamp.region(layer)
        if not dbu(wide).sized(2000).interacting(near).is_empty():
            raise FrameError(f"the feed's landing comes within 2 um of a child's {layer}")
    for net, box in beside.items():
        others = primary.region("TopMetal1") - primary.region("TopMetal1").interacting(dbu(box))
        if not dbu(box).sized(round(TM1_SPACE * 1000) - 1).interacting(others + clamp.region("TopMetal1")).is_empty():
            raise FrameError(f"the TopMetal1 beside the {net}_P spine comes near another shape")
    vdd_tm1 = clamp.region("TopMetal1") - clamp.region("TopMetal1").interacting(dbu(neck))
    if not dbu(crossing).sized(round(TM1_SPACE * 1000) - 1).interacting(vdd_tm1).is_empty():
        raise FrameError("the VSS crossing's TopMetal1 comes near another net of the clamp")
    if not (dbu(feed) + dbu(head)).sized(round(CLEAR * 1000) - 1).interacting(clamp.region("TopMetal2")).is_empty():
        raise FrameError("the feed comes near the clamp")

    # slits in the wide TopMetal2, off the pad, the capacitors and every TopVia2
    pad_area = db.Region(pad.begin_shapes_rec(kit.layer(layout, "TopMetal2"))).moved(point(pad_centre) - db.Point())
    drawn = db.Region(top.shapes(kit.layer(layout, "TopMetal2"))).merged()
    vias = db.Region(top.begin_shapes_rec(kit.layer(layout, "TopVia2")))
    fields = vias.sized(600).merged().sized(-600)
    cut = slits(top, drawn - pad_area, vias + pad_area + mim, fields)
    metal = db.Region(top.begin_shapes_rec(kit.layer(layout, "TopMetal2"))).merged() - pad_area - cut
    wide_left = metal.sized(-round(SLIT_REACH * 1000))
    if not wide_left.is_empty():
        spots = ", ".join(str(um(p.bbox()).center()) for p in wide_left.each())
        raise FrameError(f"TopMetal2 wider than 30 um is left without slits (Slt.c) at {spots}")

    # ports: PAD on the bond pad, the supply pins at the clamp's own ports
    kit.label(top, "TopMetal2", "PAD", pad_centre.x, pad_centre.y, size=2.0)
    for net in ("VDD", "VSS"):
        _, position = clamp.port(net)
        kit.label(top, "TopMetal2", net, position.x, position.y, size=2.0)

    kit.write(layout, top)

    # Feed and straps, from where the current enters them to where it leaves, measured on the
    # written frame: the shapes above say where each run lies, the drawn metal gives its width.
    drawn = pm.Drawn(os.path.join(kit.ROOT, "build", "gds", f"{CELL}.gds"))
    nets = {net: drawn.net(net) for net in ("PAD", "VDD", "VSS")}

    def run(net, pieces, x1, x2, full_at="low", pickup=False):
        """A run along x over x1 to x2; pieces are (metal, bottom, top)."""
        return drawn.run(nets[net], [(metal, db.DBox(x1, y1, x2, y2)) for metal, y1, y2 in pieces], "x",
                         full_at, pickup)

    def along_bar(net, strip, tied_at_edge):
        """From the clamp's edge along the bar to its farthest stripe, each stripe taking its share.

        The bar's three metals are tied only where a stripe's cuts meet them, so up to the first
        stripe the strip's TopMetal2 alone carries the current unless the frame ties them at the edge.
        """
        tied = [("TopMetal2", strip.bottom, strip.top)] + [(metal, bars[net].bottom, bars[net].top)
                                                            for metal in ("TopMetal1", "Metal5")]
        parts, x, share = [], edge, 1.0
        for index, centre in enumerate(stripes[net]):
            pieces = tied if index or tied_at_edge else tied[:1]
            parts.append(pp.scaled(run(net, pieces, x, centre), share))
            x, share = centre, share - 1.0 / len(stripes[net])
        return pp.series(*parts)

    # The clamp's own figure runs along its bars from the port in their middle. Here the
    # current enters a bar at the cell's edge instead, so only the longer run's excess is added.
    clamp_bars = pr.read_figures(os.path.join(kit.ROOT, "build", "gds", "clamp.path"))
    for name in ("vdd_bar_ohm", "vss_bar_ohm"):
        if name not in clamp_bars:
            raise FrameError(f"build/gds/clamp.path has no {name}")

    def excess(net, strip, tied_at_edge):
        bar = along_bar(net, strip, tied_at_edge)
        extra = bar.ohm - clamp_bars[f"{net.lower()}_bar_ohm"]
        if not extra > 0:
            raise FrameError(f"the {net} bar from the clamp's edge reads no more than from its port")
        return pp.Part(extra, bar.tc1_ppm)

    feed_band = [("TopMetal2", feed.bottom, feed.top)]
    parts = {"feed": {
        "bond pad": run("PAD", [("TopMetal2", pad_centre.y - pad_radius, pad_centre.y + pad_radius)],
                        pad_centre.x, pad_right),
        "feed": run("PAD", feed_band, pad_right, strap.left),
        "over the strap": run("PAD", feed_band, strap.left, strap.right, pickup=True),
    }}
    landing = {}
    for cut, _ in LANDING:
        parts["feed"][f"landing {cut}"], landing[cut] = drawn.cuts(nets["PAD"], cut,
                                                                   wide if cut == "TopVia2" else strap)

    def strips_from(level):
        """The VDD strips from the collector at the spine's level: each strip's own run across the
        capacitors, behind the collector's run up or down to it, solved as a ladder."""
        def run_up(a, b):
            # the plate above the spine's level, only the collector below it
            low, high = sorted((a, b))
            return drawn.run(nets["VDD"], [("TopMetal2", db.DBox(vdd_plate.left, low, clamp_box.left - 1, high))],
                             "y", "low")

        total = []
        for side in ([b for b in vdd_strips if b.center().y >= level],
                     [b for b in vdd_strips if b.center().y < level]):
            side = sorted(side, key=lambda b: abs(b.center().y - level))
            if not side:
                continue
            ladder = None
            for index in range(len(side) - 1, -1, -1):
                strip = run("VDD", [("TopMetal2", side[index].bottom, side[index].top)], clamp_box.left, edge)
                if ladder is not None:
                    ladder = pp.parallel(strip, pp.series(run_up(side[index].center().y, side[index + 1].center().y),
                                                          ladder))
                else:
                    ladder = strip
            total.append(pp.series(run_up(level, side[0].center().y), ladder))
        return pp.parallel(*total)

    spine = spines["VDD"]
    plate_band = [("TopMetal2", vdd_plate.bottom, vdd_plate.top)]
    parts["vdd_strap"] = {
        "spine TopVia2": drawn.cuts(nets["VDD"], "TopVia2", beside["VDD"])[0],
        "over the spine": run("VDD", plate_band, spine.left, spine.right, "high", pickup=True),
        "plate": run("VDD", plate_band, spine.right, clamp_box.left),
        "strips": strips_from(spine.center().y),
        "bar": excess("VDD", vdd_bar_strip, tied_at_edge=False),
    }
    spine = spines["VSS"]
    parts["vss_strap"] = {
        "spine TopVia2": drawn.cuts(nets["VSS"], "TopVia2", beside["VSS"])[0],
        "over the spine": run("VSS", [("TopMetal2", vss_plate.bottom, vss_plate.top)], spine.left, spine.right,
                              "high", pickup=True),
        "crossing": run("VSS", [("TopMetal2", below.bottom, crossing.top)] + [
            (metal, crossing.bottom, crossing.top) for metal in ("TopMetal1", "Metal5")], spine.right, crossing.right),
        "neck": run("VSS", [("TopMetal2", vss_bar_strip.bottom, vss_bar_strip.top)] + [
            (metal, neck.bottom, neck.top) for metal in ("TopMetal1", "Metal5")], edge - CLEAR, edge),
        "bar": excess("VSS", vss_bar_strip, tied_at_edge=True),
    }
    figures = {}
    for name, series in parts.items():
        total = pp.series(*series.values())
        figures[f"{name}_ohm"] = total.ohm
        figures[f"{name}_tc1_ppm"] = total.tc1_ppm
        print(f"{name}_ohm = {total.ohm:.4f}, tc1 {total.tc1_ppm:.0f} ppm/K")
        for part, value in series.items():
            print(f"  {part}: {1000 * value.ohm:.2f} mOhm")
    pr.write_figures(os.path.join(kit.ROOT, "build", "gds", f"{CELL}.path"), figures)

    # Current density at the zap's peak. Each run is taken at its narrowest piece with the
    # whole current, and its metals side by side share nothing, which reads high.
    tally = cd.Tally()
    tally.line("feed off the bond pad", "TopMetal2", ZAP_MA, feed.height())
    for cut, _ in LANDING:
        tally.cuts(f"feed landing {cut}", cut, ZAP_MA, landing[cut])
    tally.line("VDD strap strip", "TopMetal2", ZAP_MA, min(b.height() for b in vdd_strips))
    tally.line("VDD strap at the bar", "TopMetal2", ZAP_MA, vdd_bar_strip.height())
    tally.line("VSS strap crossing", "TopMetal2", ZAP_MA, crossing.height())
    tally.line("VSS strap at the bar", "TopMetal2", ZAP_MA, vss_bar_strip.height())
    for net in ("VDD", "VSS"):
        tally.cuts(f"{net} spine TopVia2", "TopVia2", ZAP_MA, drawn.count(nets[net], "TopVia2", beside[net]))
    pr.write_figures(os.path.join(kit.ROOT, "build", "gds", f"{CELL}.current"), tally.figures())
    print("current density at 1.33 A:")
    print("\n".join(tally.report()))

    size = top.dbbox()
    print(f"{CELL}: {size.width():.1f} x {size.height():.1f} um")


if __name__ == "__main__":
    try:
        main()
    except (FrameError, pm.MeasureError) as error:
        print(f"pad_frame: {error}", file=sys.stderr)
        sys.exit(1)
