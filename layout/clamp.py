"""Drawn RC-triggered rail clamp."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))

import klayout.db as db  # noqa: E402

import current_density as cd  # noqa: E402
import kit  # noqa: E402
import path_measure as pm  # noqa: E402
import path_parts as pp  # noqa: E402
from path_resistance import write_figures  # noqa: E402

# peak of a 2000 V HBM zap
ZAP_MA = 1330.0

# big device: 672 units of w=10u ng=2, twelve rows of 56
UNITS_PER_ROW = 56
ROWS = 12
ROW_PITCH = 7.3
ACTIVE_Y = 1.3
FINGER = 5.0

# S/D strip pitch and gate centre for l=0.45u (NMOS) and l=0.4u (PMOS)
NMOS = (0.83, 0.565)
PMOS = (0.78, 0.54)

# cut sizes and pitches (um)
VIA = 0.19
VIA_PITCH_LINE = 0.41
VIA_PITCH_ARRAY = 0.48
TOPVIA1, TOPVIA1_PITCH = 0.42, 0.84
TOPVIA2, TOPVIA2_PITCH = 0.9, 1.96

# power stripes over the array on Metal5, TopMetal1 and TopMetal2
STRIPES = 6
STRIPE = 9.5
BAR = 10.0

# capacitor halves: MIM.g allows 5625 um2, so each 81.6 um square is two halves in parallel
CAP_W, CAP_L = 40.8, 81.6
MIM_SPACE = 0.6
PAIR = 2 * CAP_W + MIM_SPACE

# timer: 14 straight rppd segments of 27.5 um in series
TIMER_SEGMENTS = 14
TIMER_PITCH = 2.0

# trigger: left edge of its devices; the hold resistor's segments; the y of RTG and RF under
# the VSS bar; the gap between CTG and CT where K rises to CH; the N2 line
TRIGGER_X = 55.0
HOLD_SEGMENTS = 11
HOLD_LENGTH = 26.2
RES_Y = (88.0, 91.0)
CAP_GAP_X = 41.6
N2_X = 86.0 - 5.5

counts = {}


def snap(value):
    """Round to the 5 nm drawing grid."""
    return round(value / 0.005) * 0.005


def cuts(top, name, x1, y1, x2, y2, size, pitch, net=None):
    """Fill a rectangle with a grid of cuts, centred, and count them for the net."""
    columns = int((x2 - x1 - size) // pitch) + 1
    rows = int((y2 - y1 - size) // pitch) + 1
    if columns < 1 or rows < 1:
        return 0
    x0 = snap((x1 + x2 - (columns - 1) * pitch - size) / 2)
    y0 = snap((y1 + y2 - (rows - 1) * pitch - size) / 2)
    for i in range(columns):
        for j in range(rows):
            x, y = x0 + i * pitch, y0 + j * pitch
            kit.box(top, name, x, y, x + size, y + size)
    if net:
        counts[(name, net)] = counts.get((name, net), 0) + columns * rows
    return columns * rows


def count(name, net, number):
    counts[(name, net)] = counts.get((name, net), 0) + number


def mos_row(top, cell, x, y, units, fingers, finger, style, source_down=None, net=None):
    """Units side by side sharing their outer source strips, with Metal2 source and drain bands.

    Sources are the even strips. Returns the row's width and the y spans of its bands.
    """
    pitch, gate_centre = style
    for index in range(units):
        kit.place(top, cell, x + index * fingers * pitch, y)
    strips = units * fingers + 1
    width = (strips - 1) * pitch + 0.3
    split = finger / 2
    source_band = (y, y + split - 0.2)
    drain_band = (y + split + 0.1, y + finger)
    vias = int((split - 0.45) // VIA_PITCH_LINE) + 1

    # S/D strips widened for Via1, sources in the lower half, drains in the upper half
    for strip in range(strips):
        sx = x + strip * pitch
        source = strip % 2 == 0
        bottom = source_down if source and source_down is not None else y
        kit.box(top, "Metal1", sx + 0.005, bottom, sx + 0.295, y + finger)
        first = y + 0.05 if source else drain_band[0] + 0.05
        for level in range(vias):
            vy = first + level * VIA_PITCH_LINE
            kit.box(top, "Via1", sx + 0.05, vy, sx + 0.05 + VIA, vy + VIA)
        if net:
            side = net[0] if source else net[1]
            count("Cont", side, int((finger - 0.14 - 0.16) // 0.34) + 1)
            count("Via1", side, vias)

    # gate bar with its contacts
    kit.box(top, "GatPoly", x + 0.34, y + finger + 0.18, x + width - 0.34, y + finger + 0.6)
    kit.box(top, "Metal1", x + 0.3, y + finger + 0.22, x + width - 0.3, y + finger + 0.6)
    for gate in range(units * fingers):
        gx = x + gate * pitch + gate_centre
        kit.box(top, "Cont", gx - 0.08, y + finger + 0.32, gx + 0.08, y + finger + 0.48)

    kit.box(top, "Metal2", x, source_band[0], x + width, source_band[1])
    kit.box(top, "Metal2", x, drain_band[0], x + width, drain_band[1])
    return width, source_band, drain_band


layout, top = kit.new_layout("clamp")
unit = kit.pcell(layout, "nmosHV", w="10u", l="0.45u", ng="2")
punit = kit.pcell(layout, "pmosHV", w="10u", l="0.4u", ng="2")
row_width = (2 * UNITS_PER_ROW) * NMOS[0] + 0.3

# floor plan
array_x = 86.0
array_y = 127.3
array_top = array_y + ROWS * ROW_PITCH
vss_bar = (87.0, 87.0 + BAR)
vdd_bar = (array_top + 6.0, array_top + 6.0 + BAR)
columns = (1.0, 91.65, array_x + row_width + 3.0)
cap_rows = (1.0, 134.0, vdd_bar[1] + 3.7)

# big device rows
tie = kit.pcell(layout, "ptap1", w=f"{row_width + 0.6:.2f}u", l="0.78u")
for row in range(ROWS + 1):
    base = array_y + row * ROW_PITCH
    kit.place(top, tie, array_x - 0.3, base)
    if row == ROWS:
        break
    mos_row(top, unit, array_x, base + ACTIVE_Y, UNITS_PER_ROW, 2, FINGER, NMOS,
            source_down=base + 0.5, net=("VSS", "VDD"))

    # source and drain straps, stacked on Metal3 and Metal4
    for metal, cut in (("Metal3", "Via2"), ("Metal4", "Via3")):
        for net, y1, y2 in (("VSS", 1.3, 3.6), ("VDD", 3.9, 6.3)):
            kit.box(top, metal, array_x, base + y1, array_x + row_width, base + y2)
            cuts(top, cut, array_x + 0.1, base + y1 + 0.05, array_x + row_width - 0.1, base + y2 - 0.05,
                 VIA, VIA_PITCH_ARRAY, net)

kit.box(top, "ThickGateOx", array_x - 0.9, array_y - 0.6, array_x + row_width + 0.9, array_top + 1.4)

# side ties close the ring
side = kit.pcell(layout, "ptap1", w="0.78u", l=f"{array_top - array_y + 0.78:.2f}u")
kit.place(top, side, array_x - 1.48, array_y)
kit.place(top, side, array_x + row_width + 0.7, array_y)

# gate spine on Metal2, from the driver up through every row's gate bar
spine_x = array_x - 3.0
kit.box(top, "Metal2", spine_x, 100.5, spine_x + 1.0, array_top)
for row in range(ROWS):
    base = array_y + row * ROW_PITCH
    kit.box(top, "Metal2", spine_x, base + 6.56, array_x + 1.0, base + 6.9)
    kit.box(top, "Via1", array_x + 0.5, base + 6.62, array_x + 0.5 + VIA, base + 6.62 + VIA)

# driver: third stage under the array
# NMOS row sits one row pitch below the array and shares its bottom tie.
driver_base = array_y - ROW_PITCH
kit.place(top, kit.pcell(layout, "ptap1", w=f"{array_x + row_width + 0.3 - 54.5:.2f}u", l="0.78u"),
          54.5, driver_base)
unit_y = driver_base + ACTIVE_Y
xi3n_width, low_band, bg_band = mos_row(top, unit, array_x, unit_y, 1, 2, FINGER, NMOS, source_down=driver_base + 0.5)
kit.box(top, "Metal2", array_x + xi3n_width, low_band[0], array_x + row_width, low_band[1])
# BG runs on along the row to the bleed resistor
kit.box(top, "Metal2", spine_x, bg_band[0], array_x + 17.0, bg_band[1])
for metal, cut in (("Metal3", "Via2"), ("Metal4", "Via3")):
    kit.box(top, metal, array_x, low_band[0], array_x + row_width, low_band[1])
    cuts(top, cut, array_x + 0.1, low_band[0] + 0.05, array_x + row_width - 0.1, low_band[1] - 0.05,
         VIA, VIA_PITCH_ARRAY)

# Metal1 posts tie the driver source band to its substrate strip
for post in range(6):
    px = array_x + 45.0 + post * 8.0
    kit.box(top, "Metal1", px, driver_base + 0.2, px + 0.6, low_band[1])
    cuts(top, "Via1", px, low_band[0] + 0.3, px + 0.6, low_band[1] - 0.3, VIA, VIA_PITCH_LINE)

# bleed resistor turned along the row, BG on its left head and VSS on its right
bleed = kit.pcell(layout, "rppd", w="0.5u", l="24u")
bleed_x, bleed_y = array_x + 40.43, 124.6
top.insert(db.CellInstArray(bleed.cell_index(), db.Trans(1, False, round(bleed_x * 1000), round(bleed_y * 1000))))
left_head = bleed_x - 24.43
kit.box(top, "Metal1", left_head - 0.1, bleed_y - 0.05, left_head + 0.4, bleed_y + 0.55)
kit.box(top, "Via1", left_head + 0.05, bleed_y + 0.15, left_head + 0.05 + VIA, bleed_y + 0.15 + VIA)
kit.box(top, "Metal1", bleed_x + 0.13, driver_base + 0.2, bleed_x + 0.43, bleed_y + 0.48)

# n-well of the PMOS with its ntap ring, reaching left over the trigger's PMOS
well_x1, well_x2 = TRIGGER_X - 2.0, array_x + 81.0
well_y1, well_y2 = 100.0, 116.0
ring_h = kit.pcell(layout, "ntap1", w=f"{well_x2 - well_x1 + 1.0:.2f}u", l="1u")
ring_v = kit.pcell(layout, "ntap1", w="1u", l=f"{well_y2 - well_y1 - 1.0:.2f}u")
kit.place(top, ring_h, well_x1, well_y1)
kit.place(top, ring_h, well_x1, well_y2)

# The side strips abut the long ones, because overlapping ntap1 cells leave broken contact bars.
kit.place(top, ring_v, well_x1, well_y1 + 1.0)
kit.place(top, ring_v, well_x2, well_y1 + 1.0)
for ring_x in (well_x1, well_x2):
    kit.box(top, "Metal1", ring_x + 0.08, well_y1 + 0.11, ring_x + 0.92, well_y2 + 0.89)
kit.box(top, "NWell", well_x1 - 0.62, well_y1 - 0.62, well_x2 + 1.62, well_y2 + 1.62)
kit.box(top, "ThickGateOx", well_x1 - 0.9, well_y1 - 0.9, well_x2 + 1.9, well_y2 + 1.9)
kit.box(top, "ThickGateOx", 54.0, driver_base - 0.6, array_x + 15.0, array_y)

# XI3P: two rows of 50 units with an ntap strip between them
middle = kit.pcell(layout, "ntap1", w=f"{50 * 2 * PMOS[0] + 0.9:.2f}u", l="1u")
kit.place(top, middle, array_x - 0.3, well_y1 + 8.0)
xi3p_rows = []
for row in range(2):
    py = well_y1 + 1.8 + row * 8.0
    width, source_band, drain_band = mos_row(top, punit, array_x, py, 50, 2, FINGER, PMOS,
                                             source_down=py - 1.4)
    xi3p_rows.append((py, source_band, drain_band))
    kit.box(top, "Metal2", spine_x, drain_band[0], array_x, drain_band[1])
    for metal, cut in (("Metal3", "Via2"), ("Metal4", "Via3")):
        kit.box(top, metal, array_x, source_band[0], array_x + width, source_band[1])
        cuts(top, cut, array_x + 0.1, source_band[0] + 0.05, array_x + width - 0.1, source_band[1] - 0.05,
             VIA, VIA_PITCH_ARRAY)

# VDD to the timer on Metal4
vdd_strap = xi3p_rows[0][1]
kit.box(top, "Metal4", 2.0, vdd_strap[0], array_x, vdd_strap[1])
via_m1_m4 = kit.pcell(layout, "via_stack", b_layer="Metal1", t_layer="Metal4", vn_columns=2, vn_rows=2)
via_m1_m5 = kit.pcell(layout, "via_stack", b_layer="Metal1", t_layer="Metal5", vn_columns=2, vn_rows=2)
via_m2_m3 = kit.pcell(layout, "via_stack", b_layer="Metal2", t_layer="Metal3", vn_columns=1, vn_rows=1)
via_m3_m4 = kit.pcell(layout, "via_stack", b_layer="Metal3", t_layer="Metal4", vn_columns=1, vn_rows=1)
via_m1_m2 = kit.pcell(layout, "via_stack", b_layer="Metal1", t_layer="Metal2", vn_columns=1, vn_rows=1)
via_m3_tm1 = kit.pcell(layout, "via_stack", b_layer="Metal3", t_layer="TopMetal1", vn_columns=2, vn_rows=2,
                       vt1_columns=1, vt1_rows=1)


def line(x, y1, y2):
    """A Metal3 line up or down the trigger."""
    kit.box(top, "Metal3", x - 0.3, min(y1, y2), x + 0.3, max(y1, y2))


def gate_tap(x, gate_y):
    """A gate bar's Metal1 up to Metal3 at x; gate_y is the top of the device's fingers."""
    kit.box(top, "Via1", x - VIA / 2, gate_y + 0.32, x + VIA / 2, gate_y + 0.32 + VIA)
    kit.box(top, "Metal2", x - 0.3, gate_y + 0.26, x + 0.3, gate_y + 0.6)
    kit.place(top, via_m2_m3, x, gate_y + 0.43)


def band_tap(x, band):
    """A Metal2 band up to Metal3 at x."""
    kit.place(top, via_m2_m3, x, (band[0] + band[1]) / 2)


def head_tap(x, y, metal="Metal3"):
    """A resistor head's Metal1 up to Metal2 or Metal3."""
    kit.place(top, via_m1_m2, x, y)
    kit.box(top, "Metal2", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    if metal == "Metal3":
        kit.place(top, via_m2_m3, x, y)


# trigger: PMOS in two rows inside the well, NMOS in the driver row
# Rows from the left: XDP, XSET, XTP (row 0, 5 um fingers); XI1P, XP2 (row 1, 4 um fingers);
# XI1N, XN2A, XN2B (driver row). Each net then runs on one Metal3 line over its devices.
xdp_cell = kit.pcell(layout, "pmosHV", w="40u", l="0.4u", ng="8")
small_p = kit.pcell(layout, "pmosHV", w="4u", l="0.4u", ng="1")
xn2_cell = kit.pcell(layout, "nmosHV", w="40u", l="0.45u", ng="8")
xi1n_cell = kit.pcell(layout, "nmosHV", w="5u", l="0.45u", ng="1")
row0 = well_y1 + 1.8
row1 = well_y1 + 9.8
x_dp, x_set, x_tp = TRIGGER_X, TRIGGER_X + 7.3, TRIGGER_X + 14.6
x_i1p, x_p2 = TRIGGER_X, TRIGGER_X + 10.0
x_i1n, x_n2a, x_n2b = TRIGGER_X, TRIGGER_X + 2.0, TRIGGER_X + 9.8
_, _, hf_drain = mos_row(top, xdp_cell, x_dp, row0, 1, 8, FINGER, PMOS, source_down=row0 - 1.4)
_, _, k_drain = mos_row(top, xdp_cell, x_set, row0, 1, 8, FINGER, PMOS, source_down=row0 - 1.4)
_, _, tp_drain = mos_row(top, small_p, x_tp, row0, 1, 1, 4.0, PMOS, source_down=row0 - 1.4)
_, _, n1_p_drain = mos_row(top, small_p, x_i1p, row1, 1, 1, 4.0, PMOS, source_down=row1 - 1.4)
_, _, n2_p_drain = mos_row(top, small_p, x_p2, row1, 1, 1, 4.0, PMOS, source_down=row1 - 1.4)
_, _, n1_n_drain = mos_row(top, xi1n_cell, x_i1n, unit_y, 1, 1, FINGER, NMOS, source_down=driver_base + 0.5)
_, _, n2_n_drain = mos_row(top, xn2_cell, x_n2a, unit_y, 1, 8, FINGER, NMOS, source_down=driver_base + 0.5)
mos_row(top, xn2_cell, x_n2b, unit_y, 1, 8, FINGER, NMOS, source_down=driver_base + 0.5)

# ntap strip under row 1 for its sources, abutting the ring
left_middle = kit.pcell(layout, "ntap1", w=f"{x_p2 + 1.5 - (well_x1 + 1.0):.2f}u", l="1u")
kit.place(top, left_middle, well_x1 + 1.0, well_y1 + 8.0)

# XI1N and XN2A share HF on their gate bars; XN2A and XN2B share N2 on their drain bands
kit.box(top, "Metal1", x_i1n + 0.3, unit_y + FINGER + 0.22, x_n2a + 0.5, unit_y + FINGER + 0.6)
kit.box(top, "Metal2", x_n2a, n2_n_drain[0], N2_X + 0.3, n2_n_drain[1])

# HF: XDP drain, XI1P gate (a Metal2 jog above row 1), XI1N and XN2A gates, RF
hf_x = x_dp + 5.8
band_tap(hf_x, hf_drain)
gate_tap(hf_x, unit_y + FINGER)
kit.box(top, "Via1", x_i1p + 0.45, row1 + 4.0 + 0.32, x_i1p + 0.45 + VIA, row1 + 4.0 + 0.32 + VIA)
kit.box(top, "Metal2", x_i1p + 0.25, row1 + 4.26, x_i1p + 0.85, row1 + 5.3)
kit.box(top, "Metal2", x_i1p + 0.25, row1 + 4.9, hf_x + 0.3, row1 + 5.3)
kit.place(top, via_m2_m3, hf_x, row1 + 5.1)

# N1: XI1P and XI1N drains, over to XSET's gate on Metal4 above the well
n1_x, n1_gate_x, n1_jog = x_i1p + 0.7, x_set + 4.7, well_y2 + 0.5
band_tap(n1_x, n1_p_drain)
band_tap(n1_x, n1_n_drain)
line(n1_x, (n1_p_drain[0] + n1_p_drain[1]) / 2, (n1_n_drain[0] + n1_n_drain[1]) / 2)
gate_tap(n1_gate_x, row0 + FINGER)
line(n1_gate_x, row0 + FINGER + 0.43, n1_jog)
for x in (n1_x, n1_gate_x):
    kit.place(top, via_m3_m4, x, n1_jog)
kit.box(top, "Metal4", n1_x - 0.3, n1_jog - 0.3, n1_gate_x + 0.3, n1_jog + 0.3)

# K: XSET drain, XP2 and XN2B gates, then RH and CH above the driver row
k_x, k_y = x_set + 3.2, 129.5
band_tap(k_x, k_drain)
gate_tap(k_x, row1 + 4.0)
gate_tap(k_x, unit_y + FINGER)
line(k_x, (k_drain[0] + k_drain[1]) / 2, k_y)
kit.place(top, via_m2_m3, k_x, k_y)

# RC: XTP drain, from the timer and up to CT; XDP's gate taps the same Metal2 run below
rc_x, rc_foot, rc_top = x_tp + 0.5, 100.4, 130.7
band_tap(rc_x, tp_drain)
line(rc_x, rc_foot, rc_top)
kit.place(top, via_m2_m3, rc_x, rc_foot)
kit.place(top, via_m3_tm1, rc_x, rc_top)

# TG: XTP gate (its bar carried right), up and over to RTG and CTG on Metal4
tg_x, tg_y = x_tp + 1.6, 132.0
kit.box(top, "Metal1", x_tp + 0.3, row0 + 4.0 + 0.22, tg_x + 0.3, row0 + 4.0 + 0.6)
gate_tap(tg_x, row0 + 4.0)
line(tg_x, row0 + 4.0 + 0.43, tg_y)
kit.place(top, via_m3_m4, tg_x, tg_y)

# N2: XP2 and the NMOS drains to every XI3 gate bar, on a Metal3 line, and down to RTG
n2_x = N2_X
kit.box(top, "Metal2", x_p2, n2_p_drain[0], n2_x + 0.3, n2_p_drain[1])
band_tap(n2_x, n2_p_drain)
band_tap(n2_x, n2_n_drain)
kit.box(top, "Metal2", n2_x - 0.35, n2_n_drain[0], n2_x + 0.35, unit_y + FINGER + 0.72)
kit.box(top, "Metal3", n2_x - 0.3, RES_Y[0], n2_x + 0.3, unit_y + FINGER + 0.6)
for gate_y in [row[0] for row in xi3p_rows] + [unit_y]:
    kit.box(top, "Metal1", n2_x - 0.35, gate_y + FINGER + 0.22, array_x + 0.5, gate_y + FINGER + 0.6)
    kit.place(top, via_m1_m2, n2_x, gate_y + FINGER + 0.41)
    kit.place(top, via_m2_m3, n2_x, gate_y + FINGER + 0.41)
    kit.box(top, "Metal2", n2_x - 0.35, gate_y + FINGER + 0.1, n2_x + 0.35, gate_y + FINGER + 0.72)

def serpentine(x, y, segments, length):
    """rppd segments side by side, joined alternately at top and bottom."""
    segment = kit.pcell(layout, "rppd", w="0.5u", l=f"{length}u")
    for index in range(segments):
        kit.place(top, segment, x + index * TIMER_PITCH, y)
    for index in range(segments - 1):
        x1 = x + index * TIMER_PITCH
        if index % 2 == 0:
            kit.box(top, "Metal1", x1 + 0.02, y + length + 0.13, x1 + TIMER_PITCH + 0.48, y + length + 0.43)
        else:
            kit.box(top, "Metal1", x1 + 0.02, y - 0.43, x1 + TIMER_PITCH + 0.48, y - 0.13)


# timer
timer_x, timer_y = 3.0, 101.0
length = round(385 / TIMER_SEGMENTS, 2)
serpentine(timer_x, timer_y, TIMER_SEGMENTS, length)

# VDD end drops from Metal4, the RC end runs right on Metal2 to the trigger
kit.box(top, "Metal1", timer_x - 0.1, 99.5, timer_x + 0.6, timer_y - 0.13)
kit.place(top, via_m1_m4, timer_x + 0.25, 99.9)
kit.box(top, "Metal4", timer_x - 0.1, 99.5, timer_x + 0.6, vdd_strap[1])
rc_end = timer_x + (TIMER_SEGMENTS - 1) * TIMER_PITCH
kit.box(top, "Metal1", rc_end + 0.02, timer_y - 0.9, rc_end + 0.48, timer_y - 0.13)
kit.place(top, via_m1_m2, rc_end + 0.25, timer_y - 0.6)
kit.box(top, "Metal2", rc_end - 0.1, timer_y - 0.91, rc_x + 0.35, timer_y - 0.29)
kit.place(top, via_m2_m3, x_dp + 2.5, rc_foot)
line(x_dp + 2.5, rc_foot, row0 + FINGER + 0.43)
gate_tap(x_dp + 2.5, row0 + FINGER)

# hold resistor: segments beside the timer, VSS at the first foot and K at the last head
hold_x = timer_x + TIMER_SEGMENTS * TIMER_PITCH
serpentine(hold_x, timer_y, HOLD_SEGMENTS, HOLD_LENGTH)
kit.box(top, "Metal1", hold_x + 0.02, RES_Y[1] + 3.0, hold_x + 0.48, timer_y - 0.13)
kit.place(top, via_m1_m5, hold_x + 0.25, RES_Y[1] + 3.5)
hold_end = hold_x + (HOLD_SEGMENTS - 1) * TIMER_PITCH
kit.box(top, "Metal1", hold_end + 0.02, timer_y + HOLD_LENGTH + 0.13, hold_end + 0.48, k_y + 0.3)
kit.place(top, via_m1_m2, hold_end + 0.25, k_y)
kit.box(top, "Metal2", CAP_GAP_X - 0.3, k_y - 0.3, k_x + 0.3, k_y + 0.3)
kit.place(top, via_m2_m3, CAP_GAP_X, k_y)
kit.place(top, via_m3_tm1, CAP_GAP_X, k_y)

# RF and RTG turned along the row under the VSS bar's Metal5, each giving its right and left head
def turned_rhigh(x_right, y, length=34.0):
    resistor = kit.pcell(layout, "rhigh", w="0.5u", l=f"{length:g}u")
    top.insert(db.CellInstArray(resistor.cell_index(), db.Trans(1, False, round(x_right * 1000), round(y * 1000))))
    return (x_right + 0.25, y + 0.25), (x_right - length - 0.25, y + 0.25)


rf_hf, rf_vss = turned_rhigh(52.0, RES_Y[1])
rtg_n2, rtg_tg = turned_rhigh(48.0, RES_Y[0])
head_tap(*rf_hf)
kit.box(top, "Metal3", rf_hf[0] - 0.3, rf_hf[1] - 0.3, hf_x + 0.3, rf_hf[1] + 0.3)
line(hf_x, rf_hf[1], unit_y + FINGER + 0.43)
kit.place(top, via_m1_m5, *rf_vss)
head_tap(*rtg_n2, metal="Metal2")
kit.box(top, "Metal2", rtg_n2[0] - 0.3, rtg_n2[1] - 0.3, n2_x + 0.3, rtg_n2[1] + 0.3)
kit.place(top, via_m2_m3, n2_x, rtg_n2[1])
head_tap(*rtg_tg)
line(rtg_tg[0], rtg_tg[1], tg_y)
kit.box(top, "Metal4", rtg_tg[0] - 0.3, tg_y - 0.3, tg_x + 0.3, tg_y + 0.3)
kit.place(top, via_m3_tm1, rtg_tg[0], tg_y)

# Metal5, TopMetal1 and TopMetal2 stripes, VDD and VSS in turn
stripe_space = snap((row_width - STRIPES * STRIPE) / (STRIPES - 1))
span = row_width
stripe_x = array_x
metals = (("Metal5", None), ("TopMetal1", ("TopVia1", TOPVIA1, TOPVIA1_PITCH, 0.42)),
          ("TopMetal2", ("TopVia2", TOPVIA2, TOPVIA2_PITCH, 0.5)))
for number in range(STRIPES):
    net = "VDD" if number % 2 == 0 else "VSS"
    x1 = stripe_x + number * (STRIPE + stripe_space)
    x2 = x1 + STRIPE
    y1, y2 = (well_y1 + 1.0, vdd_bar[0]) if net == "VDD" else (vss_bar[1], array_top - 3.6)
    for metal, cut in metals:
        kit.box(top, metal, x1, y1, x2, y2)
        if cut:
            name, size, pitch, margin = cut
            cuts(top, name, x1 + margin, y1 + margin, x2 - margin, y2 - margin, size, pitch, net)

    # Via4 where a stripe crosses its own net's straps
    for row in range(ROWS):
        base = array_y + row * ROW_PITCH
        low, high = (3.9, 6.3) if net == "VDD" else (1.3, 3.6)
        cuts(top, "Via4", x1 + 0.05, base + low + 0.05, x2 - 0.05, base + high - 0.05, VIA, VIA_PITCH_ARRAY, net)
    bands = [row[1] for row in xi3p_rows] if net == "VDD" else [low_band]
    for band in bands:
        cuts(top, "Via4", x1 + 0.05, band[0] + 0.05, x2 - 0.05, band[1] - 0.05, VIA, VIA_PITCH_ARRAY)

# bars, VSS reaching across on Metal5 to the side capacitors
for y1, y2 in (vdd_bar, vss_bar):
    for metal, cut in metals:
        kit.box(top, metal, stripe_x, y1, stripe_x + span, y2)
kit.box(top, "Metal5", 0.4, vss_bar[0], columns[2] + PAIR + 0.6, vss_bar[1])

# MIM capacitors, each as two halves
half = kit.pcell(layout, "cmim", w=f"{CAP_W}u", l=f"{CAP_L}u")
slots = {"CD1": (0, 2), "CD2": (1, 2), "CD3": (2, 2), "CD5": (2, 1),
         "CD4": (0, 0), "CK": (1, 0), "CD6": (2, 0)}
origin = {"CT": (columns[0], cap_rows[1])}
for name, (column, row) in slots.items():
    x, y = columns[column], cap_rows[row]
    origin[name] = (x, y)
    kit.place(top, half, x, y)
    kit.place(top, half, x + CAP_W + MIM_SPACE, y)

    # The halves' own TopMetal1 plates sit closer than TM1.b allows, so one plate covers both.
    kit.box(top, "TopMetal1", x + CAP_W - 1.0, y + 0.48, x + CAP_W + MIM_SPACE + 1.0, y + CAP_L - 0.48)


def bridge(metal, first, second):
    (x1, y1), (x2, y2) = origin[first], origin[second]
    if y1 == y2:
        low, high = sorted((x1, x2))
        kit.box(top, metal, low + PAIR - 10, y1 + 30, high + 10, y1 + 50)
    else:
        low, high = sorted((y1, y2))
        kit.box(top, metal, x1 + 30, low + CAP_L - 10, x1 + 50, high + 10)


# top plates on VDD, bottom plates on VSS; the trigger's slot and CK's bottom plate (BG) apart
for first, second in (("CD1", "CD2"), ("CD2", "CD3"), ("CD3", "CD5"), ("CD5", "CD6"), ("CD6", "CK"), ("CK", "CD4")):
    bridge("TopMetal1", first, second)
for first, second in (("CD1", "CD2"), ("CD2", "CD3"), ("CD1", "CT"), ("CD3", "CD5"), ("CD5", "CD6")):
    bridge("Metal5", first, second)
x, y = origin["CD2"]
kit.box(top, "TopMetal1", x + 30, vdd_bar[1] - 1.0, x + 50, y + 10)
x, y = origin["CD5"]
kit.box(top, "TopMetal1", stripe_x + span - 1.0, vdd_bar[0] + 1.0, x + 10, vdd_bar[1] - 1.0)
for name in ("CD4", "CD6"):
    x, y = origin[name]
    kit.box(top, "Metal5", x + 30, y + CAP_L - 10, x + 50, vss_bar[1])

# the trigger's slot: CTG and CT side by side, CH across the top, K rising between CTG and CT
x, y = origin["CT"]
quarter = kit.pcell(layout, "cmim", w="37u", l="40.5u")
kit.place(top, quarter, x, y)
kit.place(top, quarter, x + 45.2, y)
kit.place(top, kit.pcell(layout, "cmim", w="82.2u", l="40.5u"), x, y + 42.5)
kit.box(top, "Metal5", x - 0.6, y - 0.6, x + 82.8, y + 83.6)
kit.box(top, "TopMetal1", rtg_tg[0] - 1.0, tg_y - 0.5, rtg_tg[0] + 1.0, y + 10.0)
kit.box(top, "TopMetal1", CAP_GAP_X - 1.0, k_y - 0.5, CAP_GAP_X + 1.0, y + 52.5)
kit.box(top, "TopMetal1", rc_x - 1.0, rc_top - 0.5, rc_x + 1.0, y + 10.0)

# BG from CK's bottom plate to the foot of the spine
via_m3_m5 = kit.pcell(layout, "via_stack", b_layer="Metal3", t_layer="Metal5", vn_columns=4, vn_rows=4)
x, y = origin["CK"]
kit.box(top, "Metal5", x - 6.4, y + 55.0, x + 1.0, y + 75.0)
kit.place(top, via_m3_m5, x - 3.4, y + 65.0)
kit.box(top, "Metal3", x - 4.2, y + 64.0, x - 2.6, 101.5)
kit.box(top, "Metal3", spine_x, 100.5, x - 2.6, 101.5)
cuts(top, "Via2", spine_x + 0.05, 100.55, spine_x + 0.95, 101.45, VIA, VIA_PITCH_ARRAY)

# ports
kit.label(top, "TopMetal2", "VDD", stripe_x + span / 2, sum(vdd_bar) / 2, 2.0)
kit.label(top, "TopMetal2", "VSS", stripe_x + span / 2, sum(vss_bar) / 2, 2.0)

kit.write(layout, top)

# The discharge path is measured on the written cell: the floor plan says where each run lies,
# and the widths and cut counts are the drawn ones.
drawn = pm.Drawn(os.path.join(kit.ROOT, "build", "gds", "clamp.gds"))
array_box = db.DBox(array_x, array_y, array_x + row_width, array_top)
nets = {net: drawn.net(net) for net in ("VDD", "VSS")}

# stripes of each net as drawn over the array, and where the bars' ports sit, from the left end of the rows
drawn_stripes = {}
for net in ("VDD", "VSS"):
    over = drawn.shapes(nets[net], "TopMetal2") & drawn.box(array_box)
    drawn_stripes[net] = sorted((polygon.bbox().to_dtype(drawn.dbu) for polygon in over.each()),
                                key=lambda box: box.left)
    if not drawn_stripes[net]:
        raise pm.MeasureError(f"clamp: no {net} stripe over the array")
stripe_centres = {net: [box.center().x - stripe_x for box in boxes] for net, boxes in drawn_stripes.items()}
every_centre = sorted(stripe_centres["VDD"] + stripe_centres["VSS"])
pitch = (every_centre[-1] - every_centre[0]) / (len(every_centre) - 1)
ports = {net: drawn.port(net)[1].x - stripe_x for net in ("VDD", "VSS")}
bars = {"VDD": vdd_bar, "VSS": vss_bar}


def collection(centres):
    """Length of row that each stripe collects, and the longest run on one side of a stripe."""
    bounds = [0.0] + [(left + right) / 2 for left, right in zip(centres, centres[1:])] + [span]
    lengths = [high - low for low, high in zip(bounds, bounds[1:])]
    sides = [max(centre - STRIPE / 2 - low, high - centre - STRIPE / 2)
             for centre, low, high in zip(centres, bounds, bounds[1:])]
    return lengths, max(sides)


def bar_path(net, shares):
    """Drop along a bar from its port to its farthest stripe, per unit of current.

    The bars have no cuts of their own, so the port's TopMetal2 alone carries the
    current to the nearest stripe; beyond it the three bar metals are tied at every stripe.
    """
    centres, port_x = stripe_centres[net], ports[net]
    y1, y2 = bars[net]
    worst = None
    for side in (-1, 1):
        beyond = sorted([(abs(centre - port_x), share) for centre, share in zip(centres, shares)
                         if (centre - port_x) * side > 0])
        parts, reached = [], 0.0
        for index, (distance, _) in enumerate(beyond):
            current = sum(share for _, share in beyond[index:])
            near, far = sorted((stripe_x + port_x + side * reached, stripe_x + port_x + side * distance))
            window = db.DBox(near, y1, far, y2)
            metals = ["TopMetal2"] if index == 0 else BAR_METALS
            run = drawn.run(nets[net], [(metal, window) for metal in metals], "x", "low" if side > 0 else "high")
            parts.append(pp.scaled(run, current))
            reached = distance
        if parts:
            drop = pp.series(*parts)
            if worst is None or drop.ohm > worst.ohm:
                worst = drop
    return worst


def stripe_runs(net, pickup=True):
    """The net's stripes side by side, from the bar across the gap and then along the array.

    The farthest row sees the gap at the whole current, then the array under an even feed.
    """
    runs = []
    for box in drawn_stripes[net]:
        if net == "VDD":
            gap, over, full_at = (array_top, vdd_bar[0]), (box.bottom, box.top), "high"
        else:
            gap, over, full_at = (vss_bar[1], array_y), (box.bottom, box.top), "low"
        pieces = [[(metal, db.DBox(box.left, y1, box.right, y2)) for metal in BAR_METALS] for y1, y2 in (gap, over)]
        runs.append(pp.series(drawn.run(nets[net], pieces[0], "y", full_at),
                              drawn.run(nets[net], pieces[1], "y", full_at, pickup=pickup)))
    return pp.parallel(*runs)


BAR_METALS = ["Metal5", "TopMetal1", "TopMetal2"]
STRAP_METALS = ["Metal2", "Metal3", "Metal4"]
STRAP_WIDTH = 2.3
STRAP_BANDS = {"VSS": (1.3, 3.6), "VDD": (3.9, 6.3)}
drain_strips = ROWS * UNITS_PER_ROW
source_strips = ROWS * (UNITS_PER_ROW + 1)
stripe_box = db.DBox(array_x, vss_bar[1], array_x + row_width, vdd_bar[0])
nmos = drawn.region("Activ") - drawn.region("pSD")

# discharge path, one net after the other
figures, full_length, cut_counts = {}, {}, {}
for net in ("VDD", "VSS"):
    lengths, _ = collection(stripe_centres[net])
    shares = [length / span for length in lengths]
    parts = {}
    for cut in ("Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"):
        window = stripe_box if cut.startswith("TopVia") else array_box
        parts[cut], cut_counts[(cut, net)] = drawn.cuts(nets[net], cut, window, nmos if cut == "Cont" else None)

    # Each M1 strip carries its current over half a finger to its Via1: drains up, sources down.
    strips = []
    for row in range(ROWS):
        y = array_y + row * ROW_PITCH + ACTIVE_Y
        for strip in range(2 * UNITS_PER_ROW + 1):
            if (strip % 2 == 0) != (net == "VSS"):
                continue
            sx = array_x + strip * NMOS[0]
            y1, y2, full_at = (y, y + FINGER / 2, "high") if net == "VDD" else (y + FINGER / 2, y + FINGER, "low")
            strips.append(drawn.run(nets[net], [("Metal1", db.DBox(sx, y1, sx + 0.3, y2))], "y", full_at))
    parts["strips"] = pp.parallel(*strips)

    # Each row's straps carry the current a stripe pitch sideways, on both sides of every stripe;
    # the widths are read over the run between the outer stripes.
    rows = []
    for row in range(ROWS):
        base = array_y + row * ROW_PITCH
        low, high = STRAP_BANDS[net]
        window = db.DBox(stripe_x + every_centre[0], base + low, stripe_x + every_centre[-1], base + high)
        run = drawn.run(nets[net], [(metal, window) for metal in STRAP_METALS], "x", "low")
        rows.append(pp.scaled(run, pitch / (every_centre[-1] - every_centre[0]) / len(every_centre)))
    parts["straps"] = pp.parallel(*rows)

    parts["stripes"] = stripe_runs(net)
    parts["bar"] = bar_path(net, shares)
    total = pp.series(*parts.values())
    name = f"{net.lower()}_side"
    figures[f"{name}_ohm"] = total.ohm
    figures[f"{name}_tc1_ppm"] = total.tc1_ppm
    # the pad frame feeds the bar from the cell's edge, not its port, and counts that run itself
    figures[f"{net.lower()}_bar_ohm"] = parts["bar"].ohm
    print(f"{name}_ohm = {total.ohm:.4f}, tc1 {total.tc1_ppm:.0f} ppm/K")
    for part, value in parts.items():
        note = f" ({cut_counts[(part, net)]} cuts)" if (part, net) in cut_counts else ""
        print(f"  {part}: {1000 * value.ohm:.2f} mOhm, {value.tc1_ppm:.0f} ppm/K{note}")
    full = dict(parts, stripes=stripe_runs(net, pickup=False))
    full_length[net] = pp.series(*full.values()).ohm
figures["vdd_to_vss_ohm"] = figures["vdd_side_ohm"] + figures["vss_side_ohm"]
print(f"vdd_to_vss_ohm = {figures['vdd_to_vss_ohm']:.4f}")
print(f"vdd_to_vss_full_length_ohm = {full_length['VDD'] + full_length['VSS']:.4f}")
write_figures(os.path.join(kit.ROOT, "build", "gds", "clamp.path"), figures)

# current density at the zap's peak; a drain or inner source strip serves two channels
tally = cd.Tally()
strip_ma = ZAP_MA / drain_strips
row_ma = ZAP_MA / ROWS
for net, strips in (("VDD", drain_strips), ("VSS", source_strips)):
    side = "drain" if net == "VDD" else "source"
    lengths, one_side = collection(stripe_centres[net])
    share = max(lengths) / span
    tally.line(f"{side} strip", "Metal1", strip_ma, 0.29)
    tally.cuts(f"{side} strip contacts", "Cont", strip_ma, cut_counts[("Cont", net)] / strips)
    tally.cuts(f"{side} strip Via1", "Via1", strip_ma, cut_counts[("Via1", net)] / strips)
    tally.lines(f"{net} row strap into a stripe", STRAP_METALS, row_ma * one_side / span, STRAP_WIDTH)
    for cut in ("Via2", "Via3"):
        tally.cuts(f"{net} row strap {cut}", cut, row_ma, cut_counts[(cut, net)] / ROWS)
    crossings = ROWS * len(stripe_centres[net])
    tally.cuts(f"{net} strap to stripe Via4", "Via4", row_ma * share, cut_counts[("Via4", net)] / crossings)
    tally.lines(f"{net} stripe at its bar", BAR_METALS, ZAP_MA * share, STRIPE)
    for cut in ("TopVia1", "TopVia2"):
        tally.cuts(f"{net} stripe {cut}", cut, ZAP_MA * share, cut_counts[(cut, net)] / len(stripe_centres[net]))
    sides = [sum(length for centre, length in zip(stripe_centres[net], lengths) if (centre - ports[net]) * sign > 0)
             for sign in (-1, 1)]
    tally.line(f"{net} bar at its port", "TopMetal2", ZAP_MA * max(sides) / span, BAR)

print(f"current density at {ZAP_MA / 1000:.2f} A:")
for row in tally.report():
    print(row)
write_figures(os.path.join(kit.ROOT, "build", "gds", "clamp.current"), tally.figures())
