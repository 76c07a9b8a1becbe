import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import path_resistance as pr  # noqa: E402

# drawn discharge loop of each HBM mode, as circuits/discharge_paths.sp names its elements;
# PTP enters through the first pad's feed and D1p and leaves through the second pad's D1n and feed
LOOPS = {
    "PD": ["feed", "pad_to_vdd", "vdd_strap"],
    "NS": ["vss_strap", "vss_to_pad", "feed"],
    "PS": ["feed", "pad_to_vdd", "vdd_strap", "clamp_vdd", "clamp_vss"],
    "ND": ["clamp_vdd", "clamp_vss", "vss_strap", "vss_to_pad", "feed"],
    "PTP": ["feed", "pad_to_vdd", "vdd_strap", "clamp_vdd", "clamp_vss", "vss_strap", "vss_to_pad", "feed"],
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


def loop_ohm(mode, elements):
    return sum(elements[name] for name in LOOPS[mode])


def discharge_paths(path):
    """r_NAME parameters of the generated file, in Ohm at 27 C."""
    elements = {}
    with open(path) as text:
        for line in text:
            match = re.match(r"\.param\s+r_(\w+)\s*=\s*(\S+)\s*$", line)
            if match:
                elements[match.group(1)] = float(match.group(2))
    if not elements:
        raise ValueError(f"{path}: no path elements")
    return elements


def test_loop_sum_picks_every_part():
    elements = {"feed": 0.01, "pad_to_vdd": 0.1, "vss_to_pad": 0.3, "vdd_strap": 0.02, "vss_strap": 0.04,
                "clamp_vdd": 0.05, "clamp_vss": 0.15}
    assert loop_ohm("PS", elements) == pytest.approx(0.33)
    assert loop_ohm("ND", elements) == pytest.approx(0.55)
    # both pads' feeds
    assert loop_ohm("PTP", elements) == pytest.approx(0.68)


def test_generated_file_reads(tmp_path):
    path = tmp_path / "paths.sp"
    path.write_text("* generated\n.param r_feed = 0.044\n.param tc_feed = 0.0037\n")
    assert discharge_paths(path) == {"feed": 0.044}
    path.write_text("* generated\n")
    with pytest.raises(ValueError):
        discharge_paths(path)
    path.write_text(".param r_feed = low\n")
    with pytest.raises(ValueError):
        discharge_paths(path)


@pytest.mark.parametrize("mode", sorted(LOOPS))
def test_drawn_discharge_loop(mode):
    """From the committed circuits/discharge_paths.sp; a missing element fails."""
    elements = discharge_paths(os.path.join(ROOT, "circuits", "discharge_paths.sp"))
    assert loop_ohm(mode, elements) <= LOOP_LIMIT_OHM
