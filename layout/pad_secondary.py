"""Secondary protection: RS as rsil segments, D2n and D2p beside it."""

import math

import kit
from kit import db

CELL = "pad_secondary"

# RS: 8 straight segments of 53.5 um in series, 428 um in all
SEGMENTS = 8
SEGMENT_L = 53.5
SEGMENT_PITCH = 3.0

# D2: one row of 6 units each
UNITS = 6
PITCH = 3.2
UNIT_H = 5.0
RING = 1.0
RING_GAP = 1.2
# the side taps stop short of the end taps, whose contact grid is offset
CORNER_GAP = 0.4

DEVICES = kit.HV_UNITS


def via1(top, x1, y1, x2, y2):
    """A centred Via1 array with 0.05 um of metal around it."""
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
            kit.box(top, "Via1", x, y, x + size, y + size)


def draw_row(top, layout, kind, x0, bottom, mirrored):
    """Units with gate ties and their source and drain bands; returns the drain band and the row's end."""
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

    # the source band reaches the ring's sides
    drain_band = local(x0 - 0.5, UNIT_H + 0.25, x_end + 0.5, UNIT_H + 1.25)
    kit.box(top, "Metal1", *local(x0 - RING_GAP - 0.5, -RING_GAP - 0.2, x_end + RING_GAP + 0.5, -0.25))
    kit.box(top, "Metal1", *drain_band)
    kit.box(top, "ThickGateOx", *local(x0 - 0.62, -0.62, x_end + 0.62, UNIT_H + 0.62))
    return drain_band, x_end


def ring(top, layout, tap, x1, y1, x2, y2):
    """A tap ring of RING width with its outer edge on the box."""
    side = kit.pcell(layout, tap, w=f"{RING}u", l=f"{y2 - y1 - 2 * (RING + CORNER_GAP):.3f}u")
    end = kit.pcell(layout, tap, w=f"{x2 - x1:.3f}u", l=f"{RING}u")
    kit.place(top, end, x1, y1)
    kit.place(top, end, x1, y2 - RING)
    kit.place(top, side, x1, y1 + RING + CORNER_GAP)
    kit.place(top, side, x2 - RING, y1 + RING + CORNER_GAP)

    # the kit's taps leave a Metal1 notch at each corner
    inset = 0.08
    kit.box(top, "Metal1", x1 + inset, y1 + inset, x2 - inset, y1 + RING - inset)
    kit.box(top, "Metal1", x1 + inset, y2 - RING + inset, x2 - inset, y2 - inset)
    kit.box(top, "Metal1", x1 + inset, y1 + inset, x1 + RING - inset, y2 - inset)
    kit.box(top, "Metal1", x2 - RING + inset, y1 + inset, x2 - inset, y2 - inset)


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

    # D2n row in its p+ ring on VSS_T, drains up
    d2_x0 = rs_x + SEGMENTS * SEGMENT_PITCH + 7.0
    n_bottom = 8.0
    n_drain, x_end = draw_row(top, layout, "n", d2_x0, n_bottom, mirrored=False)
    ring_x1 = d2_x0 - RING_GAP - RING
    ring_x2 = x_end + RING_GAP + RING
    n_ring = (ring_x1, n_bottom - RING_GAP - RING, ring_x2, n_bottom + UNIT_H + 1.25 + 0.7 + RING)
    ring(top, layout, "ptap1", *n_ring)

    # D2p row in its n-well with the n+ ring on VDD_T, drains down
    p_bottom = n_ring[3] + 4.0 + RING + 1.95
    p_drain, _ = draw_row(top, layout, "p", d2_x0, p_bottom, mirrored=True)
    p_ring = (ring_x1, p_bottom - 1.25 - 0.7 - RING, ring_x2, p_bottom + UNIT_H + RING_GAP + RING)
    ring(top, layout, "ntap1", *p_ring)
    kit.box(top, "NWell", p_ring[0] - 0.3, p_ring[1] - 0.3, p_ring[2] + 0.3, p_ring[3] + 0.3)

    # GATE on Metal2: both drain bands, a riser left of the rings, RS's far end
    riser_x1 = ring_x1 - 3.0
    riser_x2 = riser_x1 + 2.0
    for band in (n_drain, p_drain):
        kit.box(top, "Metal2", riser_x1, band[1], band[2], band[3])
        via1(top, band[0], band[1], band[2], band[3])
    kit.box(top, "Metal2", riser_x1, pad_y1, riser_x2, p_drain[3])
    kit.box(top, "Metal2", gate_x - 0.98, pad_y1, riser_x2, pad_y2)
    via1(top, gate_x - 0.98, pad_y1, gate_x + 0.98, pad_y2)

    # ports
    kit.label(top, "Metal1", "SUM", sum_x, (pad_y1 + pad_y2) / 2)
    kit.label(top, "Metal2", "GATE", (riser_x1 + riser_x2) / 2, (pad_y1 + pad_y2) / 2)
    kit.label(top, "Metal1", "VSS_T", (ring_x1 + ring_x2) / 2, n_ring[1] + RING / 2)
    kit.label(top, "Metal1", "VDD_T", (ring_x1 + ring_x2) / 2, p_ring[3] - RING / 2)

    kit.write(layout, top)
    box = top.dbbox()
    print(f"{CELL}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
