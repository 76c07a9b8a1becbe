"""OTA input pair: two lv PMOS of 24 fingers each, common centroid in one n-well."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))

import kit  # noqa: E402
from path_resistance import cuts_ohm, series, strap_ohm, write_figures  # noqa: E402

db = kit.db

# Unit of two 5 um fingers (S G D G S). Units abut on their source columns, so a row is one
# continuous diffusion with every source on TAIL.
UNIT_PITCH = 1.76
FINGER_PITCH = 0.88
GATE_OFFSET = 0.59  # first gate centre from the unit's left edge
ACTIVE_HEIGHT = 5.0
COLUMN_WIDTH = 0.16

# A is XM1 (INP, DP), B is XM2 (INN, DN)
ROWS = ["ABBAABBAABBA", "BAABBAABBAAB"]
ROW_PITCH = 6.6

# straps and buses, as centre heights above the row's active
DRAIN_A_Y = 4.0
TAIL_Y = 2.5
DRAIN_B_Y = 1.0
STRAP_WIDTH = 0.8
GATE_PAD_Y = 0.35  # beyond the active edge
BUS_WIDTH = 0.5

RISER_WIDTH = 0.6
RISER_SPACE = 0.5
RING_GAP = 0.8
RING_WIDTH = 1.0
WELL_MARGIN = 0.24


def via_stack(layout, bottom, top_layer, columns=1, rows=1):
    # made directly because kit.pcell passes every parameter as a string, which via_stack refuses
    cell = layout.create_cell("via_stack", "SG13_dev", {
        "b_layer": bottom, "t_layer": top_layer, "vn_columns": columns, "vn_rows": rows})
    if cell is None:
        raise RuntimeError("the kit has no PCell via_stack")
    return cell


def main():
    layout, top = kit.new_layout("ota_input_pair")

    unit = kit.pcell(layout, "pmos", w="10u", l="0.5u", ng=2)
    dummy = kit.pcell(layout, "pmos", w="5u", l="0.5u", ng=1)
    gate_contact = via_stack(layout, "GatPoly", "Metal2")
    gate_tie = via_stack(layout, "GatPoly", "Metal1")
    column_via = via_stack(layout, "Metal1", "Metal2", rows=2)
    riser_via = via_stack(layout, "Metal2", "Metal3", columns=2, rows=2)

    units_per_row = len(ROWS[0])
    row_length = FINGER_PITCH + units_per_row * UNIT_PITCH + FINGER_PITCH + 0.3
    right_dummy_x = FINGER_PITCH + units_per_row * UNIT_PITCH

    # risers, from the row outwards: TAIL, drain, gate
    left_risers = {}
    right_risers = {}
    for index, (left_net, right_net) in enumerate([("TAIL", "TAIL"), ("DP", "DN"), ("INP", "INN")]):
        offset = RISER_SPACE + 0.1 + index * (RISER_WIDTH + RISER_SPACE)
        left_risers[left_net] = -offset - RISER_WIDTH / 2
        right_risers[right_net] = row_length + offset + RISER_WIDTH / 2
    riser_x = dict(left_risers)
    riser_x["DN"] = right_risers["DN"]
    riser_x["INN"] = right_risers["INN"]
    tail_right_x = right_risers["TAIL"]

    bottom_y = -GATE_PAD_Y - BUS_WIDTH / 2
    top_y = (len(ROWS) - 1) * ROW_PITCH + ACTIVE_HEIGHT + GATE_PAD_Y + BUS_WIDTH / 2
    drain_columns = 0
    source_columns = 0

    for row_index, pattern in enumerate(ROWS):
        y0 = (len(ROWS) - 1 - row_index) * ROW_PITCH

        # devices
        kit.place(top, dummy, 0, y0)
        for position, device in enumerate(pattern):
            kit.place(top, unit, FINGER_PITCH + position * UNIT_PITCH, y0)
        kit.place(top, dummy, right_dummy_x, y0)

        # source, drain and dummy columns onto their straps
        column_xs = [0.15 + FINGER_PITCH * k for k in range(2 * units_per_row + 3)]
        for k, x in enumerate(column_xs):
            if k in (0, len(column_xs) - 1) or k % 2 == 1:
                kit.place(top, column_via, x, y0 + TAIL_Y)
                source_columns += 1
            else:
                device = pattern[(k - 2) // 2]
                kit.place(top, column_via, x, y0 + (DRAIN_A_Y if device == "A" else DRAIN_B_Y))
                drain_columns += 1

        # gates: A contacted above the row, B below, so both see the same pads and stubs
        for position, device in enumerate(pattern):
            for finger in range(2):
                x = FINGER_PITCH + position * UNIT_PITCH + GATE_OFFSET + finger * FINGER_PITCH
                if device == "A":
                    kit.box(top, "GatPoly", x - 0.25, y0 + ACTIVE_HEIGHT, x + 0.25, y0 + ACTIVE_HEIGHT + GATE_PAD_Y + 0.15)
                    kit.place(top, gate_contact, x, y0 + ACTIVE_HEIGHT + GATE_PAD_Y)
                    pad_y = y0 + ACTIVE_HEIGHT + GATE_PAD_Y
                else:
                    kit.box(top, "GatPoly", x - 0.25, y0 - GATE_PAD_Y - 0.15, x + 0.25, y0)
                    kit.place(top, gate_contact, x, y0 - GATE_PAD_Y)
                    pad_y = y0 - GATE_PAD_Y
                # the via stack's own Metal1 is below the minimum area
                kit.box(top, "Metal1", x - 0.23, pad_y - 0.105, x + 0.23, pad_y + 0.105)

        # dummies: gate tied to the outer column, all on TAIL
        for dummy_x, outer_x in ((0, 0.15), (right_dummy_x, right_dummy_x + FINGER_PITCH + 0.15)):
            x = dummy_x + GATE_OFFSET
            gate_y = y0 + ACTIVE_HEIGHT + GATE_PAD_Y
            kit.box(top, "GatPoly", x - 0.25, y0 + ACTIVE_HEIGHT, x + 0.25, gate_y + 0.15)
            kit.place(top, gate_tie, x, gate_y)
            kit.box(top, "Metal1", min(x, outer_x) - 0.08, gate_y - 0.105, max(x, outer_x) + 0.08, gate_y + 0.105)
            kit.box(top, "Metal1", outer_x - 0.08, y0 + ACTIVE_HEIGHT - 0.2, outer_x + 0.08, gate_y + 0.105)

        # straps over the row, each out to its own riser
        def strap(center_y, width, net_left, net_right):
            x1 = left_risers[net_left] - RISER_WIDTH / 2 if net_left else -0.1
            x2 = right_risers[net_right] + RISER_WIDTH / 2 if net_right else row_length + 0.1
            kit.box(top, "Metal2", x1, center_y - width / 2, x2, center_y + width / 2)
            if net_left:
                kit.place(top, riser_via, left_risers[net_left], center_y)
            if net_right:
                kit.place(top, riser_via, right_risers[net_right], center_y)

        strap(y0 + DRAIN_A_Y, STRAP_WIDTH, "DP", None)
        strap(y0 + TAIL_Y, STRAP_WIDTH, "TAIL", "TAIL")
        strap(y0 + DRAIN_B_Y, STRAP_WIDTH, None, "DN")
        strap(y0 + ACTIVE_HEIGHT + GATE_PAD_Y, BUS_WIDTH, "INP", None)
        strap(y0 - GATE_PAD_Y, BUS_WIDTH, None, "INN")

    # risers on Metal3
    for x in list(left_risers.values()) + list(right_risers.values()):
        kit.box(top, "Metal3", x - RISER_WIDTH / 2, bottom_y, x + RISER_WIDTH / 2, top_y)

    # ntap1 guard ring on WELL; the sides abut the top and bottom pieces
    inner_left = left_risers["INP"] - RISER_WIDTH / 2 - RING_GAP
    inner_right = right_risers["INN"] + RISER_WIDTH / 2 + RING_GAP
    inner_bottom = bottom_y - RING_GAP
    inner_top = top_y + RING_GAP
    ring_length_x = round(inner_right - inner_left + 2 * RING_WIDTH, 2)
    ring_length_y = round(inner_top - inner_bottom, 2)
    ring_x = kit.pcell(layout, "ntap1", w=f"{ring_length_x}u", l=f"{RING_WIDTH}u")
    ring_y = kit.pcell(layout, "ntap1", w=f"{RING_WIDTH}u", l=f"{ring_length_y}u")
    left = inner_left - RING_WIDTH
    kit.place(top, ring_x, left, inner_bottom - RING_WIDTH)
    kit.place(top, ring_x, left, inner_top)
    kit.place(top, ring_y, left, inner_bottom)
    kit.place(top, ring_y, inner_right, inner_bottom)
    # the pieces' Metal1 stops short of their ends, which leaves a notch at each corner
    for x in (left, inner_right):
        kit.box(top, "Metal1", x + 0.03, inner_bottom - RING_WIDTH + 0.03, x + RING_WIDTH - 0.03, inner_top + RING_WIDTH - 0.03)
    kit.box(top, "NWell", left - WELL_MARGIN, inner_bottom - RING_WIDTH - WELL_MARGIN,
            inner_right + RING_WIDTH + WELL_MARGIN, inner_top + RING_WIDTH + WELL_MARGIN)

    # ports
    middle_y = (bottom_y + top_y) / 2
    for net, x in riser_x.items():
        kit.label(top, "Metal3", net, x, middle_y)
    kit.label(top, "Metal1", "WELL", left + RING_WIDTH / 2, middle_y)

    path = kit.write(layout, top)
    print(f"wrote {path}")
    box = top.dbbox()
    print(f"size = {box.width():.2f} x {box.height():.2f} um")

    # Wiring from TAIL to each drain port, worst case: the far end of both straps and risers.
    # The pair is outside the ESD discharge loop; these figures only show that A and B match.
    per_side_drains = drain_columns // 2
    strap_length = row_length + 2 * (RISER_WIDTH + RISER_SPACE)
    riser_length = top_y - bottom_y
    figures = {}
    for side, net in (("a", "DP"), ("b", "DN")):
        ohm = series(
            strap_ohm("Metal3", riser_length, RISER_WIDTH),
            cuts_ohm("Via2", 4 * len(ROWS)),
            strap_ohm("Metal2", strap_length, STRAP_WIDTH, parallel=len(ROWS)),
            cuts_ohm("Via1", 2 * source_columns),
            cuts_ohm("Cont", 14 * source_columns),
            cuts_ohm("Cont", 14 * per_side_drains),
            cuts_ohm("Via1", 2 * per_side_drains),
            strap_ohm("Metal2", strap_length, STRAP_WIDTH, parallel=len(ROWS)),
            cuts_ohm("Via2", 4 * len(ROWS)),
            strap_ohm("Metal3", riser_length, RISER_WIDTH),
        )
        figures[f"tail_to_{net.lower()}_ohm"] = ohm
        print(f"tail_to_{net.lower()}_ohm = {ohm:.4g}")
    write_figures(os.path.join(kit.ROOT, "build", "gds", "ota_input_pair.path"), figures)
    print("current density: none, the pair carries no discharge current (RS and D2 hold its gates)")


if __name__ == "__main__":
    main()
