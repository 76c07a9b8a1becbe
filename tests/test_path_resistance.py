import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import path_resistance as pr  # noqa: E402

# drawn discharge loop of each HBM mode, as the layout scripts name their paths
LOOPS = {
    "PD": [("pad_primary", "pad_to_vdd_ohm")],
    "NS": [("pad_primary", "vss_to_pad_ohm")],
    "PS": [("pad_primary", "pad_to_vdd_ohm"), ("clamp", "vdd_to_vss_ohm")],
    "ND": [("clamp", "vdd_to_vss_ohm"), ("pad_primary", "vss_to_pad_ohm")],
    "PTP": [("pad_primary", "pad_to_vdd_ohm"), ("clamp", "vdd_to_vss_ohm"), ("pad_primary", "vss_to_pad_ohm")],
}
LOOP_LIMIT_OHM = 0.7


def test_strap_known_answer():
    # 100 squares of Metal1 at 135 mOhm
    assert pr.strap_ohm("Metal1", 100, 1) == pytest.approx(13.5)
    # four TopMetal2 straps of 10 squares at 15 mOhm
    assert pr.strap_ohm("TopMetal2", 50, 5, parallel=4) == pytest.approx(0.0375)
    # length and width are not interchangeable
    assert pr.strap_ohm("Metal2", 2, 8) == pytest.approx(0.02575)
    assert pr.strap_ohm("Metal2", 8, 2) == pytest.approx(0.412)


def test_cuts_known_answer():
    # 1400 drain contacts of a 100-unit array at 22 Ohm
    assert pr.cuts_ohm("Cont", 1400) == pytest.approx(0.0157, abs=1e-4)
    assert pr.cuts_ohm("Via1", 4) == pytest.approx(5.0)
    assert pr.series(pr.cuts_ohm("TopVia2", 2), 0.5) == pytest.approx(1.6)


def test_bad_input_fails():
    with pytest.raises(KeyError):
        pr.strap_ohm("Metal9", 1, 1)
    with pytest.raises(ValueError):
        pr.strap_ohm("Metal1", 1, 0)
    with pytest.raises(ValueError):
        pr.cuts_ohm("Via1", 0)


def test_figures_round_trip_and_garbage(tmp_path):
    path = tmp_path / "cell.path"
    pr.write_figures(path, {"pad_to_vdd_ohm": 0.0421, "vss_to_pad_ohm": 0.05})
    assert pr.read_figures(path) == {"pad_to_vdd_ohm": 0.0421, "vss_to_pad_ohm": 0.05}
    path.write_text("pad_to_vdd_ohm 0.04\n")
    with pytest.raises(ValueError):
        pr.read_figures(path)
    path.write_text("")
    with pytest.raises(ValueError):
        pr.read_figures(path)
    path.write_text("pad_to_vdd_ohm = low\n")
    with pytest.raises(ValueError):
        pr.read_figures(path)


def loop_ohm(mode, figures):
    return sum(figures[cell][name] for cell, name in LOOPS[mode])


def test_loop_sum_picks_every_part():
    figures = {"pad_primary": {"pad_to_vdd_ohm": 0.1, "vss_to_pad_ohm": 0.3}, "clamp": {"vdd_to_vss_ohm": 0.2}}
    assert loop_ohm("PS", figures) == pytest.approx(0.3)
    assert loop_ohm("ND", figures) == pytest.approx(0.5)
    assert loop_ohm("PTP", figures) == pytest.approx(0.6)


@pytest.mark.parametrize("mode", sorted(LOOPS))
def test_drawn_discharge_loop(mode):
    """Needs `make layout` first; a missing path file fails."""
    figures = {}
    for cell in ("pad_primary", "clamp"):
        figures[cell] = pr.read_figures(os.path.join(ROOT, "build", "gds", f"{cell}.path"))
    assert loop_ohm(mode, figures) <= LOOP_LIMIT_OHM
