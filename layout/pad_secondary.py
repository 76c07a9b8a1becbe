"""Secondary protection: RS as rsil segments, D2n and D2p beside it."""

import math
import os
import sys

import kit
from kit import db

sys.path.insert(0, os.path.join(kit.ROOT, "scripts"))
import current_density as cd  # noqa: E402
import path_resistance as pr  # noqa: E402

CELL = "pad_secondary"

# RS: 8 straight segments of 53.5 um in series, 428 um in all
SEGMENTS = 8
SEGMENT_L = 53.5
SEGMENT_PITCH = 3.0

# D2: one row of 6 units each
UNITS = 6
PITCH = 3.2
UNIT_H = 5.0

# Double rings as in pad_primary: inner ring RING_GAP from the row, outer ring RING_SPACE beyond it
RING = 1.0
RING_GAP = 1.2
RING_SPACE = 0.8
# between D2n's outer ring and D2p's, where the VSS_T tie crosses over
OUTER_GAP = 2.0

# The current that RS lets through D2 in HBM PS, as the d2_clamp row forces it.
SECONDARY_MA = 3.0

DEVICES = kit.HV_UNITS


def via1(top, x1, y1, x2, y2, name="Via1"):
    """A centred Via1 (or Via2) array with 0.05 um of metal around it; returns how many were drawn."""
    size, space, inset = 0.19, 0.22, 0.05
    pitch = size + space
    nx = int(math.floor((x2 - x1 - 2 * inset + space) / pitch + 1e-9))
    ny = int(math.floor((y2 - y1 - 2 * inset + space) / pitch + 1e-9))
    x0 = (x1 + x2 - nx * pitch + space) / 2
    y0 = (y1 + y2 - ny * pitch + space) / 2
    for i in range(nx):
        for j in range(ny):
            x = round((x0 + i * pitch) * 200) / 200
            y = round((y0 + j * pitch) * 200) / 200
            kit.box(top, name, x, y, x + size, y + size)
    return nx * ny


def draw_row(top, layout, kind, x0, bottom, mirrored):
    """Units with gate ties and their source and drain bands; returns the drain band, the source band and the row's end."""
    dev = DEVICES[kind]
    unit = kit.pcell(layout, dev["pcell"], w="10u", l=dev["l"], ng=2)
    x_end = x0 + (UNITS - 1) * PITCH + dev["active"]

    def local(x1, y1, x2, y2):
        if not mirrored:
            return x1, bottom + y1, x2, bottom + y2
        return x1, bottom + UNIT_H - y2, x2, bottom + UNIT_H - y1

    for column in range(UNITS):
        x = x0 + column * PITCH
        if mirrored:
            trans = db.DTrans(db.DTrans.M0, db.DVector(x, bottom + UNIT_H))
        else:
            trans = db.DTrans(db.DVector(x, bottom))
        top.insert(db.DCellInstArray(unit.cell_index(), trans))

        # gate tie
        g1, g2 = dev["gates"]
        kit.box(top, "GatPoly", *local(x + g1[0], -0.58, x + g2[1], -0.12))
        for left, right in dev["gates"]:
            mid = x + (left + right) / 2
            kit.box(top, "Cont", *local(mid - 0.08, -0.50, mid + 0.08, -0.34))

        # fingers into their bands
        d1, d2 = dev["drain"]
        kit.box(top, "Metal1", *local(x + d1, 0.0, x + d2, UNIT_H + 0.3))
        for s1, s2 in dev["sources"]:
            kit.box(top, "Metal1", *local(x + s1, -0.3, x + s2, UNIT_H))

    # the source band reaches the inner ring's sides
    drain_band = local(x0 - 0.5, UNIT_H + 0.25, x_end + 0.5, UNIT_H + 1.25)
    source_band = local(x0 - RING_GAP - 0.5, -RING_GAP - 0.2, x_end + RING_GAP + 0.5, -0.25)
    kit.box(top, "Metal1", *source_band)
    kit.box(top, "Metal1", *drain_band)
    kit.box(top, "ThickGateOx", *local(x0 - 0.62, -0.62, x_end + 0.62, UNIT_H + 0.62))
    return drain_band, source_band, x_end


def main():
    layout, top = kit.new_layout(CELL)

    # RS, both free ends at the bottom
    rs_x = 1.0
    rs_y = 2.0
    rs = kit.pcell(layout, "rsil", w="2u", l=f"{SEGMENT_L}u", NumberOfSegments=SEGMENTS,
                   SegmentConnection="Serial", SegmentSpacing=f"{SEGMENT_PITCH}u")
    kit.place(top, rs, rs_x, rs_y)
    pad_y1 = rs_y - 1.3
    pad_y2 = rs_y - 0.07
    sum_x = rs_x + 1.0
    gate_x = rs_x + (SEGMENTS - 1) * SEGMENT_PITCH + 1.0
    for x in (sum_x, gate_x):
        kit.box(top, "Metal1", x - 0.98, pad_y1, x + 0.98, pad_y2)

    # D2n row, drains up; D2p row above it, drains down
    ring_span = RING + RING_GAP
    double_span = ring_span + RING_SPACE + RING
    d2_x0 = rs_x + SEGMENTS * SEGMENT_PITCH + 7.0 + RING_SPACE + RING
    n_bottom = 4.0 + double_span
    n_drain, n_source, x_end = draw_row(top, layout, "n", d2_x0, n_bottom, mirrored=False)
    ring_x1 = d2_x0 - ring_span
    ring_x2 = x_end + ring_span
    n_inner = (ring_x1, n_bottom - ring_span, ring_x2, n_bottom + UNIT_H + 1.25 + 0.7 + RING)
    n_outer = kit.grown(n_inner, RING_SPACE + RING)
    p_inner_y1 = n_outer[3] + OUTER_GAP + RING_SPACE + RING
    p_bottom = p_inner_y1 + RING + 0.7 + 1.25
    p_drain, p_source, _ = draw_row(top, layout, "p", d2_x0, p_bottom, mirrored=True)
    p_inner = (ring_x1, p_inner_y1, ring_x2, p_bottom + UNIT_H + ring_span)
    p_outer = kit.grown(p_inner, RING_SPACE + RING)

    # substrate ties on VSS_T: D2n's p+ ring, D2p's outer p+ ring
    kit.tap_ring(layout, top, "ptap1", *n_inner)
    kit.tap_ring(layout, top, "ptap1", *p_outer)

    # well ties on VDD_T: the n-well ring around D2n, and D2p's n+ ring inside its well
    kit.tap_ring(layout, top, "ntap1", *n_outer)
    kit.well_ring(top, *n_outer)
    kit.tap_ring(layout, top, "ntap1", *p_inner)
    kit.box(top, "NWell", *kit.grown(p_inner, kit.WELL_EDGE))

    for ring in (n_inner, n_outer, p_inner, p_outer):
        kit.tie_frame(top, *ring)

    # Outer rings tied on their right sides: VDD_T on Metal3 from D2p's n+ ring down to
    # D2n's n-well ring, VSS_T on Metal2 from D2n's p+ ring up to D2p's p+ ring, jogging
    # outwards between the two rows.
    inner_side = (ring_x2 - RING + 0.08, ring_x2 - 0.08)
    outer_side = (n_outer[2] - RING + 0.08, n_outer[2] - 0.08)
    p_inner_run = (p_inner[1] + RING + 0.5, p_inner[3] - RING - 0.5)
    n_outer_run = (n_outer[1] + RING + 0.5, n_outer[3] - RING - 0.5)
    n_inner_run = (n_inner[1] + RING + 0.5, n_inner[3] - RING - 0.5)
    p_outer_run = (p_outer[1] + RING + 0.5, p_outer[3] - RING - 0.5)
    for side, run in ((inner_side, p_inner_run), (outer_side, n_outer_run)):
        kit.box(top, "Metal2", side[0], run[0], side[1], run[1])
        via1(top, side[0], run[0], side[1], run[1])
        via1(top, side[0], run[0], side[1], run[1], name="Via2")
    kit.box(top, "Metal3", inner_side[0], n_outer_run[0], outer_side[1], p_inner_run[1])
    jog = (n_outer[3] + 0.5, n_outer[3] + OUTER_GAP - 0.5)
    kit.box(top, "Metal2", inner_side[0], n_inner_run[0], inner_side[1], jog[1])
    kit.box(top, "Metal2", inner_side[0], jog[0], outer_side[1], jog[1])
    kit.box(top, "Metal2", outer_side[0], jog[0], outer_side[1], p_outer_run[1])
    via1(top, inner_side[0], n_inner_run[0], inner_side[1], n_inner_run[1])
    via1(top, outer_side[0], p_outer_run[0], outer_side[1], p_outer_run[1])

    # GATE on Metal2: both drain bands, a riser left of the rings, RS's far end
    riser_x1 = n_outer[0] - 3.0
    riser_x2 = riser_x1 + 2.0
    band_via1 = {}
    for name, band in (("D2n", n_drain), ("D2p", p_drain)):
        kit.box(top, "Metal2", riser_x1, band[1], band[2], band[3])
        band_via1[name] = via1(top, band[0], band[1], band[2], band[3])
    kit.box(top, "Metal2", riser_x1, pad_y1, riser_x2, p_drain[3])
    kit.box(top, "Metal2", gate_x - 0.98, pad_y1, riser_x2, pad_y2)
    gate_via1 = via1(top, gate_x - 0.98, pad_y1, gate_x + 0.98, pad_y2)

    # ports
    kit.label(top, "Metal1", "SUM", sum_x, (pad_y1 + pad_y2) / 2)
    kit.label(top, "Metal2", "GATE", (riser_x1 + riser_x2) / 2, (pad_y1 + pad_y2) / 2)
    kit.label(top, "Metal1", "VSS_T", (ring_x1 + ring_x2) / 2, n_inner[1] + RING / 2)
    kit.label(top, "Metal1", "VDD_T", (ring_x1 + ring_x2) / 2, p_inner[3] - RING / 2)

    kit.write(layout, top)
    box = top.dbbox()
    print(f"{CELL}: {box.width():.1f} x {box.height():.1f} um")

    # current density at the secondary current, all of it through one of D2n and D2p
    tally = cd.Tally()
    head = rs_head_contact(layout, rs)
    tally.cuts("RS head at SUM", "Cont", SECONDARY_MA, 1, area_um2=head)
    tally.line("SUM pad", "Metal1", SECONDARY_MA, 1.96)
    tally.cuts("RS head at GATE", "Cont", SECONDARY_MA, 1, area_um2=head)
    tally.line("GATE pad", "Metal1", SECONDARY_MA, 1.96)
    tally.cuts("GATE pad Via1", "Via1", SECONDARY_MA, gate_via1)
    tally.line("GATE riser", "Metal2", SECONDARY_MA, riser_x2 - riser_x1)
    unit_ma = SECONDARY_MA / UNITS
    for name, kind, band, source in (("D2n", "n", n_drain, n_source), ("D2p", "p", p_drain, p_source)):
        dev = DEVICES[kind]
        tally.line(f"{name} GATE line", "Metal2", SECONDARY_MA, band[3] - band[1])
        tally.cuts(f"{name} drain band Via1", "Via1", SECONDARY_MA, band_via1[name])
        tally.line(f"{name} drain band", "Metal1", SECONDARY_MA, band[3] - band[1])
        tally.line(f"{name} drain finger", "Metal1", unit_ma, dev["drain"][1] - dev["drain"][0])
        drain_contacts = unit_drain_contacts(layout, dev)
        tally.cuts(f"{name} drain contacts of a unit", "Cont", unit_ma, drain_contacts)
        tally.line(f"{name} source finger", "Metal1", unit_ma / 2, dev["sources"][0][1] - dev["sources"][0][0])
        tally.line(f"{name} source band", "Metal1", SECONDARY_MA, source[3] - source[1])
        tally.line(f"{name} ring", "Metal1", SECONDARY_MA, RING - 0.16)
    print(f"current density at {SECONDARY_MA:.1f} mA through RS and D2:")
    for row in tally.report():
        print(row)
    pr.write_figures(os.path.join(kit.ROOT, "build", "gds", f"{CELL}.current"), tally.figures())


def rs_head_contact(layout, rs):
    """Area in um2 of the contact bar at one end of RS."""
    shapes = [shape.dbbox() for shape in rs.shapes(kit.layer(layout, "Cont")).each()]
    lowest = min(box.bottom for box in shapes)
    heads = [box for box in shapes if box.bottom == lowest]
    return heads[0].width() * heads[0].height()


def unit_drain_contacts(layout, dev):
    unit = kit.pcell(layout, dev["pcell"], w="10u", l=dev["l"], ng=2)
    d1, d2 = dev["drain"]
    return sum(1 for shape in unit.shapes(kit.layer(layout, "Cont")).each()
               if d1 < shape.dbbox().center().x < d2)


if __name__ == "__main__":
    main()
