import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import discharge_paths as dp  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "paths")
COMMITTED = "circuits/discharge_paths.sp"


def params(text):
    out = {}
    for line in text.splitlines():
        if line.startswith(".param"):
            name, value = line.split()[1], line.split("=")[1]
            out[name] = float(value)
    return out


@pytest.fixture
def cases(tmp_path):
    folder = tmp_path / "gds"
    shutil.copytree(CASES, folder)
    return folder


def test_known_answer(cases):
    text = dp.generate(cases)
    assert text.splitlines()[0].startswith("* ")
    assert "`make layout`" in text.splitlines()[0] and "scripts/discharge_paths.py" in text.splitlines()[0]
    assert params(text) == pytest.approx({
        "r_feed": 0.03, "tc_feed": 3.75e-3,
        "r_pad_to_vdd": 0.125, "tc_pad_to_vdd": 3.6e-3,
        "r_vss_to_pad": 0.25, "tc_vss_to_pad": 3.4e-3,
        "r_vdd_strap": 0.02, "tc_vdd_strap": 3.8e-3,
        "r_vss_strap": 0.05, "tc_vss_strap": 3.79e-3,
        "r_clamp_vdd": 0.04, "tc_clamp_vdd": 3.5e-3,
        "r_clamp_vss": 0.06, "tc_clamp_vss": 3.7e-3,
    })


def edit(folder, cell, old, new):
    path = folder / f"{cell}.path"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


BREAKERS = {
    "element missing": ("pad_primary", "pad_to_vdd_ohm = 0.125\n", ""),
    "coefficient missing": ("clamp", "vss_side_tc1_ppm = 3700\n", ""),
    "no equals sign": ("pad_frame", "feed_ohm = 0.03", "feed_ohm 0.03"),
    "not a number": ("pad_frame", "vdd_strap_ohm = 0.02", "vdd_strap_ohm = low"),
    "not finite": ("clamp", "vdd_side_ohm = 0.04", "vdd_side_ohm = nan"),
    "negative": ("pad_primary", "vss_to_pad_ohm = 0.25", "vss_to_pad_ohm = -0.25"),
    "milliohm for ohm": ("pad_frame", "vss_strap_ohm = 0.05", "vss_strap_ohm = 50"),
    "coefficient per K for ppm": ("pad_frame", "feed_tc1_ppm = 3750", "feed_tc1_ppm = 0.00375"),
}


@pytest.mark.parametrize("breaker", BREAKERS.values(), ids=BREAKERS.keys())
def test_bad_input_fails(cases, breaker):
    edit(cases, *breaker)
    with pytest.raises(dp.PathError):
        dp.generate(cases)


@pytest.mark.parametrize("cell", ["pad_primary", "clamp", "pad_frame"])
def test_missing_or_empty_file_fails(cases, cell):
    (cases / f"{cell}.path").write_text("")
    with pytest.raises(dp.PathError):
        dp.generate(cases)
    (cases / f"{cell}.path").unlink()
    with pytest.raises(dp.PathError):
        dp.generate(cases)


def test_command_writes_nothing_on_failure(cases, tmp_path):
    out = tmp_path / "paths.sp"
    assert dp.main(["--figures", str(cases), "-o", str(out)]) == 0
    assert params(out.read_text())["r_clamp_vss"] == pytest.approx(0.06)
    out.unlink()
    edit(cases, "clamp", "vdd_side_ohm = 0.04\n", "")
    assert dp.main(["--figures", str(cases), "-o", str(out)]) == 1
    assert not out.exists()


def test_committed_file_is_what_make_layout_writes():
    """Needs `make layout` first, for the cells' path figures in build/gds."""
    git = shutil.which("git")
    assert git, "git is not installed, so the committed file cannot be read"
    result = subprocess.run([git, "-C", ROOT, "show", f"HEAD:{COMMITTED}"], capture_output=True, text=True)
    assert result.returncode == 0, f"cannot read the committed {COMMITTED}: {result.stderr.strip()}"
    assert dp.generate(os.path.join(ROOT, "build", "gds")) == result.stdout, \
        f"{COMMITTED} differs from what make layout writes; run make layout and commit it"
