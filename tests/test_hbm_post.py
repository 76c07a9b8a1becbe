"""Tests of the HBM post script on a real ngspice run and on raw files written here."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "hbm_post.py"
KNOWN_DECK = ROOT / "tests" / "cases" / "hbm_known.sp"

# answers of the known deck, read off its PWL corners
KNOWN_LV = 4.0
KNOWN_HV = 6.0
KNOWN_GATE_BOTH = 3.9
KNOWN_GATE_FIRST = 3.7
TOLERANCE = 1e-3


def run_post(folder, *gates, environment=None):
    env = dict(os.environ) if environment is None else environment
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    arguments = []
    for gate in gates:
        arguments += ["--gate", gate]
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def figures(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["lv_max_v", "hv_max_v", "gate_max_v"]
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def assert_fails(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()


# ngspice run of the known deck

def device_lines_reversed(deck):
    lines = deck.splitlines()
    start = lines.index("* devices") + 1
    end = lines.index(".ends stress")
    return "\n".join(lines[:start] + lines[start:end][::-1] + lines[end:]) + "\n"


@pytest.fixture(scope="module", params=["netlist order", "reversed order"])
def known_run(request, tmp_path_factory):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed, so the known-answer run cannot be made"
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set, so the IHP models cannot be found"
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    assert spiceinit.is_file(), f"{spiceinit} is missing"

    folder = tmp_path_factory.mktemp("known")
    deck = KNOWN_DECK.read_text()
    if request.param == "reversed order":
        deck = device_lines_reversed(deck)
        assert deck != KNOWN_DECK.read_text()
    (folder / "hbm_known.sp").write_text(deck)
    shutil.copy(spiceinit, folder / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run([ngspice, "-b", "hbm_known.sp"], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    for name in ("expanded.txt", "hbm.raw"):
        assert (folder / name).stat().st_size > 0, f"ngspice left no {name}"
    return folder


def test_known_run_both_gates(known_run):
    values = figures(run_post(known_run, "xs.g1:xs.r1", "xs.g2:xs.r2"))
    assert values["lv_max_v"] == pytest.approx(KNOWN_LV, abs=TOLERANCE)
    assert values["hv_max_v"] == pytest.approx(KNOWN_HV, abs=TOLERANCE)
    assert values["gate_max_v"] == pytest.approx(KNOWN_GATE_BOTH, abs=TOLERANCE)


def test_known_run_gate_order(known_run):
    values = figures(run_post(known_run, "xs.g2:xs.r2", "xs.g1:xs.r1"))
    assert values["gate_max_v"] == pytest.approx(KNOWN_GATE_BOTH, abs=TOLERANCE)


def test_known_run_first_gate_skips_its_early_peak(known_run):
    values = figures(run_post(known_run, "xs.g1:xs.r1"))
    assert values["gate_max_v"] == pytest.approx(KNOWN_GATE_FIRST, abs=TOLERANCE)


def test_known_run_cut_raw_fails(known_run, tmp_path):
    for name in ("expanded.txt", "hbm.raw"):
        shutil.copy(known_run / name, tmp_path / name)
    raw = tmp_path / "hbm.raw"
    raw.write_bytes(raw.read_bytes()[: raw.stat().st_size // 2])
    assert_fails(run_post(tmp_path, "xs.g1:xs.r1"))


# raw files and listings written here

def write_raw(path, waves):
    """Binary raw file as ngspice writes it: waves maps a name to its samples, time first."""
    names = list(waves)
    lines = ["Title: synthetic", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(waves['time'])}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Binary:")
    data = np.column_stack([np.asarray(waves[name], dtype="<f8") for name in names])
    path.write_bytes(("\n".join(lines) + "\n").encode() + data.tobytes())


def write_listing(path, cards):
    lines = ["\tsynthetic", ""]
    lines += [f"{100 + number:6d} : {card}" for number, card in enumerate(cards)]
    lines.append(f"{100 + len(cards):6d} : .end")
    path.write_text("\n".join(lines) + "\n")


NS = 1e-9
TIME = np.array([0, 5, 9, 11, 20]) * NS

# lv: XA spans 2.5 (a to b at 5 ns), XB 1.0. hv: XC spans 3.5 (gate to bulk at 20 ns), XD 1.0.
# rppd and cap_cmim cards see 9 V and must not count.
WAVES = {
    "time": TIME,
    "v(x.a)": [0, 1.5, 0.5, 0.2, 1.0],
    "v(x.b)": [0, -1.0, 0.0, 0.3, 0.0],
    "v(x.g)": [0, 8.0, 5.0, 1.0, 1.0],
    "v(x.h)": [0, 0.0, 0.0, 0.0, -2.5],
    "v(x.k)": [0, 9.0, 0.0, 0.0, 0.0],
    "v(x.vss_t)": [0, 0.0, 0.0, 0.0, 0.0],
}
CARDS = {
    "XA": "n.x.xa.nsg13_lv_nmos x.a x.b 0 0 x.xa:sg13g2_lv_nmos_psp w= 1.0e-06 l= 1.3e-07",
    "XB": "n.x.xb.nsg13_lv_pmos x.b x.b x.vss_t 0 x.xb:sg13g2_lv_pmos_psp_rf w= 1.0e-06",
    "XC": "n.x.xc.nsg13_hv_nmos 0 x.h 0 x.a x.xc:sg13g2_hv_nmos_psp w= 1.0e-06 l= 4.5e-07",
    "XD": "n.x.xd.nsg13_hv_pmos x.b 0 x.b x.b x.xd:sg13g2_hv_pmos_psp w= 1.0e-06",
    "XR": "n.x.xr.nr1 x.k 0 0 x.xr.dt x.xr:res_rppd l= 1.0e-05 w= 1.0e-06",
    "XM": "c.x.xm.c1 x.k 0 cmim_core l= 5 w= 5",
}
SYNTHETIC_LV = 2.5
SYNTHETIC_HV = 3.5
# v(x.g) falls from 5 V at 9 ns to 1 V at 11 ns: 3 V at 10 ns
SYNTHETIC_GATE = 3.0


@pytest.fixture
def synthetic(tmp_path):
    write_raw(tmp_path / "hbm.raw", WAVES)
    write_listing(tmp_path / "expanded.txt", [".title synthetic", *CARDS.values(),
                                               ".model x.xa:sg13g2_lv_nmos_psp psp103va"])
    return tmp_path


@pytest.mark.parametrize("order", [1, -1], ids=["netlist order", "reversed order"])
def test_synthetic_known_answer(tmp_path, order):
    write_raw(tmp_path / "hbm.raw", WAVES)
    write_listing(tmp_path / "expanded.txt", list(CARDS.values())[::order])
    values = figures(run_post(tmp_path, "x.g:x.vss_t"))
    assert values["lv_max_v"] == pytest.approx(SYNTHETIC_LV, abs=TOLERANCE)
    assert values["hv_max_v"] == pytest.approx(SYNTHETIC_HV, abs=TOLERANCE)
    assert values["gate_max_v"] == pytest.approx(SYNTHETIC_GATE, abs=TOLERANCE)


def test_gate_ignores_first_10_ns_only(synthetic):
    # reversed pair: the sign flips, the magnitude does not
    values = figures(run_post(synthetic, "x.vss_t:x.g"))
    assert values["gate_max_v"] == pytest.approx(SYNTHETIC_GATE, abs=TOLERANCE)

    waves = dict(WAVES, **{"v(x.g)": [0, 8.0, 5.0, 1.0, 4.2]})
    write_raw(synthetic / "hbm.raw", waves)
    values = figures(run_post(synthetic, "x.g:0"))
    assert values["gate_max_v"] == pytest.approx(4.2, abs=TOLERANCE)


def zapped(folder, zap, *gates):
    arguments = [arg for gate in gates for arg in ("--gate", gate)] + ["--zap", zap]
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("zap", ["0.5n", "0.5ns", "500p", "5e-10"])
def test_gate_grace_runs_from_the_zap(synthetic, zap):
    # grace ends at 10.5 ns, where v(x.g) falls from 5 V at 9 ns towards 1 V at 11 ns: 2 V
    values = figures(zapped(synthetic, zap, "x.g:x.vss_t"))
    assert values["gate_max_v"] == pytest.approx(2.0, abs=TOLERANCE)
    assert values["lv_max_v"] == pytest.approx(SYNTHETIC_LV, abs=TOLERANCE)
    assert values["hv_max_v"] == pytest.approx(SYNTHETIC_HV, abs=TOLERANCE)


def test_gate_after_the_zap_keeps_a_late_peak(synthetic):
    waves = dict(WAVES, **{"v(x.g)": [0, 8.0, 5.0, 1.0, 4.2]})
    write_raw(synthetic / "hbm.raw", waves)
    values = figures(zapped(synthetic, "0.5n", "x.vss_t:x.g"))
    assert values["gate_max_v"] == pytest.approx(4.2, abs=TOLERANCE)


def test_run_starting_after_zero(synthetic):
    # ngspice's first point of a uic run can lie at 0.1 fs, which is no later zap
    waves = dict(WAVES, time=np.array([1e-16, 5e-9, 9e-9, 11e-9, 20e-9]))
    write_raw(synthetic / "hbm.raw", waves)
    values = figures(run_post(synthetic, "x.g:x.vss_t"))
    assert values["gate_max_v"] == pytest.approx(SYNTHETIC_GATE, abs=TOLERANCE)


@pytest.mark.parametrize("zap", ["10.5n", "1u", "5x", "-1n", "", "n"])
def test_zap_too_late_or_garbled_fails(synthetic, zap):
    assert_fails(zapped(synthetic, zap, "x.g:x.vss_t"))


def test_device_figures_keep_the_first_10_ns(synthetic):
    # XA's widest moment (2.5 V at 5 ns) lies inside the gate's grace time
    values = figures(run_post(synthetic, "x.g:x.vss_t"))
    assert values["lv_max_v"] == pytest.approx(SYNTHETIC_LV, abs=TOLERANCE)


def test_card_cut_before_its_model_still_counts(synthetic):
    cut = "n.x.xe.nsg13_hv_pmos x.k x.a x.a x.a"
    write_listing(synthetic / "expanded.txt", [*CARDS.values(), cut])
    values = figures(run_post(synthetic, "x.g:x.vss_t"))
    # x.k - x.a = 7.5 V at 5 ns
    assert values["hv_max_v"] == pytest.approx(7.5, abs=TOLERANCE)


# inputs that must fail

def remove(folder, name):
    (folder / name).unlink()


def empty(folder, name):
    (folder / name).write_bytes(b"")


def cut_tail(folder, name):
    path = folder / name
    path.write_bytes(path.read_bytes()[:-20])


def add_tail(folder, name):
    path = folder / name
    path.write_bytes(path.read_bytes() + bytes(16))


def noise(folder, name):
    (folder / name).write_bytes(np.random.default_rng(7).bytes(4000))


def without_devices(family):
    def change(folder, name):
        kept = [card for card in CARDS.values() if f"_{family}_" not in card]
        write_listing(folder / name, kept)
    return change


def bad_point_count(folder, name):
    path = folder / name
    path.write_bytes(path.read_bytes().replace(b"No. Points: 5", b"No. Points: five"))


def nan_sample(folder, name):
    write_raw(folder / name, dict(WAVES, **{"v(x.a)": [0, np.nan, 0, 0, 0]}))


def short_run(folder, name):
    write_raw(folder / name, {key: value[:3] for key, value in WAVES.items()})


def lost_node(folder, name):
    write_raw(folder / name, {key: value for key, value in WAVES.items() if key != "v(x.h)"})


def no_end_card(folder, name):
    path = folder / name
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:-2]))


def garbled_card(folder, name):
    path = folder / name
    path.write_text(path.read_text().replace("   102 : ", "   102 ; "))


BREAKERS = {
    "listing missing": (remove, "expanded.txt"),
    "raw missing": (remove, "hbm.raw"),
    "listing empty": (empty, "expanded.txt"),
    "raw empty": (empty, "hbm.raw"),
    "raw truncated": (cut_tail, "hbm.raw"),
    "raw with trailing bytes": (add_tail, "hbm.raw"),
    "raw noise": (noise, "hbm.raw"),
    "raw point count garbled": (bad_point_count, "hbm.raw"),
    "raw not finite": (nan_sample, "hbm.raw"),
    "run shorter than 10 ns": (short_run, "hbm.raw"),
    "device node not in raw": (lost_node, "hbm.raw"),
    "listing noise": (noise, "expanded.txt"),
    "listing truncated": (no_end_card, "expanded.txt"),
    "listing card garbled": (garbled_card, "expanded.txt"),
    "no lv device": (without_devices("lv"), "expanded.txt"),
    "no hv device": (without_devices("hv"), "expanded.txt"),
}


@pytest.mark.parametrize("breaker", BREAKERS.values(), ids=BREAKERS.keys())
def test_bad_input_fails(synthetic, breaker):
    change, name = breaker
    change(synthetic, name)
    assert_fails(run_post(synthetic, "x.g:x.vss_t"))


def test_gate_node_not_in_raw_fails(synthetic):
    assert_fails(run_post(synthetic, "x.g:x.vss_t", "x.nowhere:x.vss_t"))


@pytest.mark.parametrize("gate", ["x.g", "x.g:", ":x.vss_t", "x.g:x.vss_t:0"])
def test_malformed_gate_argument_fails(synthetic, gate):
    assert_fails(run_post(synthetic, gate))


def test_missing_gate_argument_fails(synthetic):
    assert_fails(run_post(synthetic))


def hv_only(folder, *extra):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT), "--hv-only", *extra], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def test_hv_only_needs_no_lv_device(synthetic):
    without_devices("lv")(synthetic, "expanded.txt")
    result = hv_only(synthetic)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [f"hv_max_v = {SYNTHETIC_HV:.6g}"]


def test_hv_only_still_needs_an_hv_device(synthetic):
    without_devices("hv")(synthetic, "expanded.txt")
    assert_fails(hv_only(synthetic))


def test_hv_only_takes_no_gate(synthetic):
    assert_fails(hv_only(synthetic, "--gate", "x.g:x.vss_t"))


def test_unset_run_folder_fails(synthetic):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    assert_fails(run_post(None, "x.g:x.vss_t", environment=environment))
