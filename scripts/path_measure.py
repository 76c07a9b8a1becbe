"""Discharge-path parts measured on a written layout: runs from their drawn metal, landings from their cuts.

A layout script says where each run lies and which metals it means to carry it. The widths, the
slits and the cut counts come from the GDS that it wrote, so a drawing that departs from the
script's constants moves the figures.
"""

import os

import klayout.db as db

import path_parts as pp

# GDS layer, datatype
LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}
# from the contacts up, every cut between its two metals
STACK = ["Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
METALS = STACK[1::2]
SLIT_DATATYPE = 24
TEXT_DATATYPE = 25
# a band with sloped edges (the bond pad's octagon) is cut into this many slices
SLICES = 16


class MeasureError(ValueError):
    pass


def cuts_between(first, second):
    """The cut layers from one metal to another, bottom up."""
    low, high = sorted((METALS.index(first), METALS.index(second)))
    return [STACK[2 * index + 2] for index in range(low, high)]


class Drawn:
    """A written cell, flattened, with its metals and cuts sorted into nets."""

    def __init__(self, path):
        if not os.path.isfile(path):
            raise MeasureError(f"{path}: no such layout")
        layout = db.Layout()
        try:
            layout.read(path)
        except RuntimeError as error:
            raise MeasureError(f"{path}: not a readable layout ({error})") from None
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise MeasureError(f"{path}: expected one top cell, found {len(tops)}")
        top = tops[0]
        self.path = path
        self.layout = layout
        self.top = top
        self.dbu = layout.dbu

        # ports: the top cell's own texts, before its children are flattened into it
        self.ports = {}
        for metal in METALS:
            number, _ = LAYERS[metal]
            index = layout.find_layer(number, TEXT_DATATYPE)
            if index is None:
                continue
            for shape in top.shapes(index).each():
                if shape.is_text():
                    place = (metal, db.DPoint(shape.dtext.x, shape.dtext.y))
                    self.ports.setdefault(shape.text_string, set()).add(place)
        top.flatten(-1, True)

        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.conductors = {name: self.l2n.make_layer(layout.layer(*LAYERS[name]), name) for name in STACK}
        for lower, upper in zip(STACK, STACK[1:]):
            self.l2n.connect(self.conductors[lower], self.conductors[upper])
        for metal in METALS:
            self.l2n.connect(self.conductors[metal])
        self.l2n.extract_netlist()
        self._shapes = {}
        self._layers = {}

    def box(self, window):
        return db.Region(window.to_itype(self.dbu))

    def port(self, text):
        places = self.ports.get(text, set())
        if len(places) != 1:
            raise MeasureError(f"{self.path}: {len(places)} ports named {text}")
        return next(iter(places))

    def net(self, text):
        """The net under a port's label."""
        metal, point = self.port(text)
        net = self.l2n.probe_net(self.conductors[metal], point)
        if net is None:
            raise MeasureError(f"{self.path}: no {metal} under the port {text}")
        return net

    def shapes(self, net, layer):
        key = (net.cluster_id, layer)
        if key not in self._shapes:
            self._shapes[key] = self.l2n.shapes_of_net(net, self.conductors[layer], True).merged()
        return self._shapes[key]

    def region(self, layer, datatype=0):
        """Every shape of a layer, whatever its net."""
        key = (layer, datatype)
        if key not in self._layers:
            index = self.layout.find_layer(LAYERS[layer][0], datatype)
            shapes = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
            self._layers[key] = shapes.merged()
        return self._layers[key]

    def count(self, net, cut, window, over=None):
        """The net's cuts wholly inside a window, and inside over if given."""
        found = self.shapes(net, cut).inside(self.box(window))
        if over is not None:
            found = found.inside(over)
        return found.count()

    def cuts(self, net, cut, window, over=None):
        """Those cuts side by side, as a path part; a landing without any is open."""
        number = self.count(net, cut, window, over)
        if number < 1:
            raise MeasureError(f"{self.path}: no {cut} of the net in {window}")
        return pp.cuts(cut, number), number

    def run(self, net, pieces, axis, full_at, pickup=False):
        """A run of the net's metal along x or y, as a path part.

        pieces are (metal, window) pairs over one span of the axis; the metals are tied along
        the run, so they share each slice by conductance. full_at ("low" or "high") is the end
        that carries the whole current. With pickup the current is gathered evenly along the
        run, and the far end sees half the drop.

        The slice widths take the drawn outline, and the slits inside it raise each metal's
        sheet by (1 + f) / (1 - f), the dilute limit for holes of area fraction f, which lies
        above the slice integral of the holed metal.
        """
        if full_at not in ("low", "high"):
            raise MeasureError(f"full_at must be low or high, not {full_at!r}")
        along = 0 if axis == "x" else 1
        spans = {(window.left, window.right) if along == 0 else (window.bottom, window.top) for _, window in pieces}
        if len(spans) != 1:
            raise MeasureError(f"the pieces of a run cover different spans: {sorted(spans)}")
        low, high = [round(value / self.dbu) for value in spans.pop()]
        if high <= low:
            raise MeasureError(f"empty run from {low * self.dbu} to {high * self.dbu} um")

        drawn, edges, sloped = [], {low, high}, False
        for metal, window in pieces:
            shapes = self.shapes(net, metal) & self.box(window)
            if shapes.is_empty():
                continue
            holed = (self.region(metal, SLIT_DATATYPE) & shapes).area() / shapes.area()
            drawn.append((metal, shapes, (1 + holed) / (1 - holed)))
            for polygon in shapes.each():
                for edge in polygon.each_edge():
                    sloped = sloped or (edge.dx() != 0 and edge.dy() != 0)
                    edges.update((edge.p1.x, edge.p2.x) if along == 0 else (edge.p1.y, edge.p2.y))
        if not drawn:
            raise MeasureError(f"no drawn {'/'.join(metal for metal, _ in pieces)} of the net on the run")

        edges = sorted(edge for edge in edges if low <= edge <= high)
        bands = list(zip(edges, edges[1:]))
        if sloped:
            bands = [(a + (b - a) * k // SLICES, a + (b - a) * (k + 1) // SLICES)
                     for a, b in bands for k in range(SLICES)]
        outline = db.Region()
        for _, shapes, _ in drawn:
            outline += shapes
        frame = outline.bbox()

        parts = []
        for a, b in bands:
            if b <= a:
                continue
            band = db.Box(a, frame.bottom, b, frame.top) if along == 0 else db.Box(frame.left, a, frame.right, b)
            beside = []
            for metal, shapes, factor in drawn:
                width = (shapes & db.Region(band)).area() / (b - a)
                if width > 0:
                    beside.append(pp.scaled(pp.strap(metal, (b - a) * self.dbu, width * self.dbu), factor))
            if not beside:
                raise MeasureError(f"the run is open from {a * self.dbu:.3f} to {b * self.dbu:.3f} um along {axis}")
            part = pp.parallel(*beside)
            if pickup:
                middle = (a + b) / 2
                reach = middle - low if full_at == "low" else high - middle
                part = pp.scaled(part, 1 - reach / (high - low))
            parts.append(part)
        return pp.series(*parts)
