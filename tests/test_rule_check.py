"""Tests of our LU.a, LU.b, wide-metal spacing and slit density check on small layouts of known answer."""

import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "rule_check.py"

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
TOPMETAL2 = (134, 0)
SLIT = (134, 24)
PASSIV = (9, 0)

# the inscribed 256-gon reads at most 0.008% high, and the answer is rounded to 1 nm
TOLERANCE = 0.003


def write_gds(folder, boxes, name="cell"):
    """boxes: (layer, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, x1, y1, x2, y2 in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def tie(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)]


# P+ in a well, and its N+ well tie
pplus = tie


def well(x1, y1, x2, y2):
    return [(NWELL, x1, y1, x2, y2)]


def well_tie(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2)]


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def assert_fails(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()


# LU.b

def test_latchup_straight_distance(tmp_path):
    path = write_gds(tmp_path, tie(0, 0, 1, 1) + [(ACTIV, 9, 0, 10, 1)])
    values = figures(run(path))
    assert values["lub_worst_um"] == pytest.approx(9.0, abs=TOLERANCE)
    assert values["lub_margin_um"] == pytest.approx(11.0, abs=TOLERANCE)


def test_latchup_diagonal_is_euclidean(tmp_path):
    # far corner (8, 8) against the tie's corner (1, 1): not 7 (square) nor 14 (Manhattan)
    path = write_gds(tmp_path, tie(0, 0, 1, 1) + [(ACTIV, 7, 7, 8, 8)])
    values = figures(run(path))
    assert values["lub_worst_um"] == pytest.approx(7 * math.sqrt(2), abs=TOLERANCE)


def test_latchup_worst_point_inside_a_ring(tmp_path):
    # The centre of a 30 um ring is 15 um from every side, farther than any corner of the N+ box.
    ring = tie(-1, -1, 31, 0) + tie(-1, 30, 31, 31) + tie(-1, 0, 0, 30) + tie(30, 0, 31, 30)
    path = write_gds(tmp_path, ring + [(ACTIV, 13, 13, 17, 17)])
    values = figures(run(path))
    assert values["lub_worst_um"] == pytest.approx(15.0, abs=TOLERANCE)


@pytest.mark.parametrize("left, right", [(9.0, 4.0), (4.0, 9.0)])
def test_latchup_worst_side(tmp_path, left, right):
    # N+ on either side of a tie, its far edges left and right um from the tie
    boxes = tie(0, 0, 1, 1) + [(ACTIV, -left, 0, -left + 1, 1), (ACTIV, right, 0, right + 1, 1)]
    values = figures(run(write_gds(tmp_path, boxes)))
    assert values["lub_worst_um"] == pytest.approx(max(left, right), abs=TOLERANCE)


def test_latchup_violation_found(tmp_path):
    path = write_gds(tmp_path, tie(0, 0, 1, 1) + [(ACTIV, 20, 0, 25, 1)])
    values = figures(run(path))
    assert values["lub_worst_um"] == pytest.approx(24.0, abs=TOLERANCE)
    assert values["lub_margin_um"] == pytest.approx(-4.0, abs=TOLERANCE)


def test_latchup_ignores_nplus_in_a_well(tmp_path):
    path = write_gds(tmp_path, tie(0, 0, 1, 1) + [(ACTIV, 40, 0, 41, 1), (NWELL, 39, -1, 42, 2)])
    result = run(path)
    values = figures(result)
    assert "lub_worst_um" not in values and "lub_margin_um" not in values
    assert "lub: no N+ active outside an n-well" in result.stdout


def test_latchup_without_any_tie(tmp_path):
    # a small cell reads twice the rule's 20 um
    path = write_gds(tmp_path, [(ACTIV, 0, 0, 1, 1)])
    result = run(path)
    values = figures(result)
    assert values["lub_worst_um"] == pytest.approx(40.0, abs=TOLERANCE)
    assert values["lub_margin_um"] == pytest.approx(-20.0, abs=TOLERANCE)
    assert "no substrate tie at all, read as 40.0 um" in result.stdout


def test_latchup_without_any_tie_in_a_large_cell(tmp_path):
    # a cell larger than 40 um across reads its diagonal, 50 um here
    path = write_gds(tmp_path, [(ACTIV, 0, 0, 1, 1), (METAL1, 39, 29, 40, 30)])
    values = figures(run(path))
    assert values["lub_worst_um"] == pytest.approx(50.0, abs=TOLERANCE)
    assert values["lub_margin_um"] == pytest.approx(-30.0, abs=TOLERANCE)


# LU.a

def test_well_tie_straight_distance(tmp_path):
    boxes = well(-1, -1, 30, 3) + well_tie(0, 0, 1, 1) + pplus(9, 0, 10, 1)
    result = run(write_gds(tmp_path, boxes))
    values = figures(result)
    assert values["lua_worst_um"] == pytest.approx(9.0, abs=TOLERANCE)
    assert values["lua_margin_um"] == pytest.approx(11.0, abs=TOLERANCE)
    # the well tie is N+ inside the well, so LU.b has nothing to measure
    assert "lub: no N+ active outside an n-well" in result.stdout


def test_well_tie_violation_found(tmp_path):
    boxes = well(-1, -1, 30, 3) + well_tie(0, 0, 1, 1) + pplus(20, 0, 25, 1)
    values = figures(run(write_gds(tmp_path, boxes)))
    assert values["lua_worst_um"] == pytest.approx(24.0, abs=TOLERANCE)
    assert values["lua_margin_um"] == pytest.approx(-4.0, abs=TOLERANCE)


@pytest.mark.parametrize("first, second", [(9.0, 4.0), (4.0, 9.0)])
def test_well_tie_worst_well(tmp_path, first, second):
    # two wells, each with its tie at its left end and P+ whose far edge is first or second um from it
    boxes = well(-1, -1, 15, 2) + well_tie(0, 0, 1, 1) + pplus(first, 0, first + 1, 1)
    boxes += well(-1, 9, 15, 12) + well_tie(0, 10, 1, 11) + pplus(second, 10, second + 1, 11)
    values = figures(run(write_gds(tmp_path, boxes)))
    assert values["lua_worst_um"] == pytest.approx(max(first, second), abs=TOLERANCE)


def test_well_tie_in_another_well_does_not_count(tmp_path):
    # The tie of the upper well is nearer than 20 um, but the lower well has none.
    boxes = well(-1, -1, 15, 2) + pplus(4, 0, 5, 1)
    boxes += well(-1, 9, 15, 12) + well_tie(0, 10, 1, 11) + pplus(4, 10, 5, 11)
    result = run(write_gds(tmp_path, boxes))
    values = figures(result)
    assert values["lua_worst_um"] == pytest.approx(40.0, abs=TOLERANCE)
    assert values["lua_margin_um"] == pytest.approx(-20.0, abs=TOLERANCE)
    assert "lua: P+ active in an n-well that has no well tie" in result.stdout


def test_well_tie_ignores_pplus_outside_wells(tmp_path):
    result = run(write_gds(tmp_path, tie(0, 0, 1, 1) + [(ACTIV, 5, 0, 6, 1)]))
    values = figures(result)
    assert "lua_worst_um" not in values and "lua_margin_um" not in values
    assert "lua: no P+ active in an n-well" in result.stdout


def test_truncated_gds_fails(tmp_path):
    path = write_gds(tmp_path, well(-1, -1, 30, 3) + well_tie(0, 0, 1, 1) + pplus(9, 0, 10, 1))
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    assert_fails(run(path))


# wide-metal spacing: a wide Metal2 line between two neighbours

def wide_line_between(below, above):
    boxes = [(METAL2, 0, 0, 10, 0.8)]
    boxes.append((METAL2, 0, -below - 0.3, 10, -below))
    boxes.append((METAL2, 0, 0.8 + above, 10, 0.8 + above + 0.3))
    return boxes


@pytest.mark.parametrize("below, above", [(0.25, 0.30), (0.30, 0.25)])
def test_wide_metal_worst_side(tmp_path, below, above):
    path = write_gds(tmp_path, wide_line_between(below, above))
    values = figures(run(path))
    assert values["mne_space_um"] == pytest.approx(0.25, abs=1e-6)
    assert values["mne_margin_um"] == pytest.approx(0.01, abs=1e-6)


def test_wide_metal_violation_found(tmp_path):
    # 0.22 um passes M2.b (0.21) and breaks M2.e (0.24)
    path = write_gds(tmp_path, wide_line_between(0.5, 0.22))
    values = figures(run(path))
    assert values["mne_margin_um"] == pytest.approx(-0.02, abs=1e-6)


def test_wide_metal_short_run_does_not_qualify(tmp_path):
    path = write_gds(tmp_path, [(METAL2, 0, 0, 10, 0.8), (METAL2, 2, 1.02, 2.9, 1.5)])
    result = run(path)
    assert "mne_margin_um" not in figures(result)
    assert "mne: no Metal2/Metal3/Metal4/Metal5 line wider than 0.39 um" in result.stdout


def test_narrow_metal1_does_not_qualify(tmp_path):
    path = write_gds(tmp_path, [(METAL1, 0, 0, 10, 0.3), (METAL1, 0, 0.5, 10, 0.8)])
    result = run(path)
    assert "m1e_margin_um" not in figures(result)
    assert "m1e: no Metal1 line" in result.stdout


def test_wide_metal1(tmp_path):
    path = write_gds(tmp_path, [(METAL1, 0, 0, 10, 0.4), (METAL1, 0, 0.6, 10, 0.76)])
    values = figures(run(path))
    assert values["m1e_margin_um"] == pytest.approx(-0.02, abs=1e-6)


# TopMetal2 slit density

def plate(x, y, size, slits=(), slit=5.0):
    """A square TopMetal2 plate with square slits at the given offsets from its corner."""
    boxes = [(TOPMETAL2, x, y, x + size, y + size)]
    boxes += [(SLIT, x + dx, y + dy, x + dx + slit, y + dy + slit) for dx, dy in slits]
    return boxes


FOUR = [(5, 5), (30, 5), (5, 30), (30, 30)]


def test_unslit_plate_fails(tmp_path):
    result = run(write_gds(tmp_path, plate(0, 0, 40)))
    values = figures(result)
    assert values["slt_plates"] == 1
    assert values["slt_worst_pct"] == 0
    assert "0 um2 of slits in 1600 um2" in result.stdout


def test_slit_plate_known_density(tmp_path):
    # four 5 um slits in a 40 um plate: 100 of 1600 um2
    values = figures(run(write_gds(tmp_path, plate(0, 0, 40, FOUR))))
    assert values["slt_worst_pct"] == pytest.approx(6.25, abs=1e-6)


@pytest.mark.parametrize("first, second", [(FOUR, FOUR[:2]), (FOUR[:2], FOUR)])
def test_slit_worst_plate(tmp_path, first, second):
    # 6.25% and 3.125%, in both orders
    values = figures(run(write_gds(tmp_path, plate(0, 0, 40, first) + plate(100, 0, 40, second))))
    assert values["slt_plates"] == 2
    assert values["slt_worst_pct"] == pytest.approx(3.125, abs=1e-6)


def test_slits_beyond_the_plate_do_not_count(tmp_path):
    # The narrow arm holds no 35 um square, so neither it nor its slit is part of the plate.
    boxes = plate(0, 0, 40, FOUR[:2]) + [(TOPMETAL2, 40, 0, 70, 20), (SLIT, 50, 5, 60, 15)]
    values = figures(run(write_gds(tmp_path, boxes)))
    assert values["slt_worst_pct"] == pytest.approx(3.125, abs=1e-6)


def test_passivation_opening_is_exempt(tmp_path):
    # 60 um plate, 20 um opening: 100 um2 of slits in 3200 um2, and a slit in the opening counts for nothing
    boxes = plate(0, 0, 60, FOUR) + [(PASSIV, 40, 40, 60, 60), (SLIT, 45, 45, 50, 50)]
    result = run(write_gds(tmp_path, boxes))
    values = figures(result)
    assert values["slt_worst_pct"] == pytest.approx(3.125, abs=1e-6)
    assert "400 of its 3600 um2 exempt, the bond pad's passivation opening" in result.stdout


def test_narrow_metal_is_no_plate(tmp_path):
    result = run(write_gds(tmp_path, [(TOPMETAL2, 0, 0, 34, 200)]))
    values = figures(result)
    assert values["slt_plates"] == 0
    assert values["slt_worst_pct"] == 100
    assert "slt: no TopMetal2 plate of 35 by 35 um" in result.stdout


# bad input

def test_missing_gds_fails(tmp_path):
    assert_fails(run(tmp_path / "none.gds"))


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    assert_fails(run(path))


def test_unknown_top_cell_fails(tmp_path):
    path = write_gds(tmp_path, tie(0, 0, 1, 1))
    assert_fails(run(path, "--top", "nosuch"))


def test_several_cells_are_named(tmp_path):
    first = write_gds(tmp_path, tie(0, 0, 1, 1) + [(ACTIV, 9, 0, 10, 1)], name="first")
    second = write_gds(tmp_path, tie(0, 0, 1, 1) + [(ACTIV, 4, 0, 5, 1)], name="second")
    values = figures(run(first, second))
    assert values["first_lub_worst_um"] == pytest.approx(9.0, abs=TOLERANCE)
    assert values["second_lub_worst_um"] == pytest.approx(4.0, abs=TOLERANCE)


# cells chosen by the sign-off netlist

def test_netlist_picks_its_drawn_cells(tmp_path):
    write_gds(tmp_path, tie(0, 0, 1, 1) + [(ACTIV, 9, 0, 10, 1)], name="drawn")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias PB VDD VSS\n.ends\n.subckt drawn A B\n.ends\n")
    values = figures(run("--netlist", netlist, "--layouts", tmp_path))
    assert values == {"lub_worst_um": pytest.approx(9.0, abs=TOLERANCE),
                      "lub_margin_um": pytest.approx(11.0, abs=TOLERANCE),
                      "slt_plates": 0, "slt_worst_pct": 100}


def test_netlist_with_no_drawn_cell_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias PB VDD VSS\n.ends\n")
    assert_fails(run("--netlist", netlist, "--layouts", tmp_path))
    assert_fails(run("--netlist", tmp_path / "none.spice", "--layouts", tmp_path))
