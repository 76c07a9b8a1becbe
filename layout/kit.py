"""Kit loading, PCell placement and output shared by the layout scripts."""

import os
import shutil
import sys
import tempfile

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [
    os.path.join(KIT, "python"),
    os.path.join(KIT, "python", "pycell4klayout-api", "source", "python"),
]

import klayout.db as db  # noqa: E402

# the kit's PCell code imports pya
sys.modules.setdefault("pya", db)

# The kit's library writes preprocessed modules under fixed names in the temporary
# folder, so two scripts loading it at once remove each other's files. Each load
# gets a folder of its own.
_shared_tempdir = tempfile.tempdir
tempfile.tempdir = tempfile.mkdtemp(prefix="faiwick-pcells-")
try:
    import sg13g2_pycell_lib  # noqa: E402,F401
finally:
    shutil.rmtree(tempfile.tempdir, ignore_errors=True)
    tempfile.tempdir = _shared_tempdir

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# GDS layer, datatype
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "pSD": (14, 0),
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
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
}
# unit of a drain-junction diode (two 5 um fingers of nmosHV or pmosHV) as the kit's PCell draws it:
# x from the unit's left Activ edge, and the width of the PCell's own Metal1 fingers
HV_UNITS = {
    "n": dict(pcell="nmosHV", l="0.45u", active=1.96, gates=((0.34, 0.79), (1.17, 1.62)),
              sources=((-0.5, 0.23), (1.73, 2.46)), drain=(0.555, 1.405), pcell_metal=0.16),
    "p": dict(pcell="pmosHV", l="0.4u", active=1.86, gates=((0.34, 0.74), (1.12, 1.52)),
              sources=((-0.5, 0.23), (1.63, 2.36)), drain=(0.505, 1.355), pcell_metal=0.16),
}

# Tap rings: the side taps stop short of the end taps, because abutted taps put their
# contacts too close (Cnt.b). An n-well ring is drawn WELL_EDGE beyond its diffusion.
CORNER_GAP = 0.4
WELL_EDGE = 0.3

# pin shapes and their text, on each metal
PIN_DATATYPE = 2
TEXT_DATATYPE = 25


def new_layout(top_name):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(top_name)


def pcell(layout, name, **params):
    """One kit PCell variant. Call one at a time, never from parallel workers.

    Sizes go in as the kit writes them ("10u"); via_stack wants its counts as integers.
    """
    cell = layout.create_cell(name, "SG13_dev", dict(params))
    if cell is None:
        raise RuntimeError(f"the kit has no PCell {name}")
    return cell


def place(top, cell, x, y):
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(round(x * 1000), round(y * 1000)))))


def layer(layout, name, datatype=None):
    number, dt = LAYERS[name]
    return layout.layer(number, dt if datatype is None else datatype)


def box(top, name, x1, y1, x2, y2):
    """A rectangle in um."""
    shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layer(top.layout(), name)).insert(shape)
    return shape


def label(top, metal, text, x, y, size=0.5):
    """A port in the top cell: a pin square and its text, over drawn metal at (x, y)."""
    layout = top.layout()
    half = size / 2
    top.shapes(layer(layout, metal, PIN_DATATYPE)).insert(db.DBox(x - half, y - half, x + half, y + half))
    top.shapes(layer(layout, metal, TEXT_DATATYPE)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def write(layout, top, picture=True):
    """build/gds/CELL.gds, and doc/layout_CELL.png for the datasheet."""
    gds_dir = os.path.join(ROOT, "build", "gds")
    os.makedirs(gds_dir, exist_ok=True)
    path = os.path.join(gds_dir, f"{top.name}.gds")
    layout.write(path)
    if picture:
        import klayout.lay as lay

        view = lay.LayoutView()
        view.load_layout(path)
        view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
        view.max_hier()
        view.zoom_fit()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.save_image(os.path.join(ROOT, "doc", f"layout_{top.name}.png"), 800, 600)
    return path


def grown(box, by):
    x1, y1, x2, y2 = box
    return x1 - by, y1 - by, x2 + by, y2 + by


def tap_ring(layout, top, tap, x1, y1, x2, y2, width=1.0):
    """A ring of ptap1 or ntap1 with its outer edge on the box and its diffusion closed at the corners.

    Plain Activ, under pSD for a ptap, fills the gap at each corner.
    """
    side = pcell(layout, tap, w=f"{width}u", l=f"{y2 - y1 - 2 * (width + CORNER_GAP):.3f}u")
    end = pcell(layout, tap, w=f"{x2 - x1:.3f}u", l=f"{width}u")
    place(top, end, x1, y1)
    place(top, end, x1, y2 - width)
    place(top, side, x1, y1 + width + CORNER_GAP)
    place(top, side, x2 - width, y1 + width + CORNER_GAP)
    for x in (x1, x2 - width):
        box(top, "Activ", x, y1, x + width, y2)
        if tap == "ptap1":
            box(top, "pSD", x - 0.03, y1 - 0.03, x + width + 0.03, y2 + 0.03)


def tie_frame(top, x1, y1, x2, y2, width=1.0):
    """Metal1 over a tap ring; the kit's taps leave a notch at each corner."""
    inset = 0.08
    box(top, "Metal1", x1 + inset, y1 + inset, x2 - inset, y1 + width - inset)
    box(top, "Metal1", x1 + inset, y2 - width + inset, x2 - inset, y2 - inset)
    box(top, "Metal1", x1 + inset, y1 + inset, x1 + width - inset, y2 - inset)
    box(top, "Metal1", x2 - width + inset, y1 + inset, x2 - inset, y2 - inset)


def well_ring(top, x1, y1, x2, y2, width=1.0):
    """NWell under an ntap ring, WELL_EDGE beyond its diffusion on both sides."""
    outer, inner = WELL_EDGE, width + WELL_EDGE
    box(top, "NWell", x1 - outer, y1 - outer, x2 + outer, y1 + inner)
    box(top, "NWell", x1 - outer, y2 - inner, x2 + outer, y2 + outer)
    box(top, "NWell", x1 - outer, y1 - outer, x1 + inner, y2 + outer)
    box(top, "NWell", x2 - inner, y1 - outer, x2 + outer, y2 + outer)
