"""Tests of the recovery post script on a real ngspice run and on raw files written here."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from test_hbm_post import assert_fails, write_raw

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "recovery_post.py"
KNOWN_DECK = ROOT / "tests" / "cases" / "recovery_known.sp"
TOLERANCE = 1e-4

# the known deck's answers, read off its PWL corners
KNOWN_RELEASE_US = 1.05
KNOWN_RECOVERY_US = 13.0333
ZAP = ["--edge", "zap:5u", "--window", "30u", "--out", "out:vss"]
CLAMP = ["--device", "@rbig[i]", "--big-gate", "bg:vss_c"]


def run_post(folder, arguments, vdd="1.2", environment=None):
    env = dict(os.environ) if environment is None else environment
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    if vdd is not None:
        env["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


# ngspice run of the known deck

@pytest.fixture(scope="module")
def known_run(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed, so the known-answer run cannot be made"
    folder = tmp_path_factory.mktemp("recovery")
    shutil.copy(KNOWN_DECK, folder / KNOWN_DECK.name)
    result = subprocess.run([ngspice, "-b", KNOWN_DECK.name], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert (folder / "hbm.raw").stat().st_size > 0, "ngspice left no hbm.raw"
    return folder


def test_known_run(known_run):
    values = figures(run_post(known_run, ZAP + CLAMP))
    assert list(values) == ["big_gate_rises", "big_gate_falls", "zap_release_us", "zap_recovery_us"]
    assert values["big_gate_rises"] == 2
    assert values["big_gate_falls"] == 2
    assert values["zap_release_us"] == pytest.approx(KNOWN_RELEASE_US, abs=TOLERANCE)
    assert values["zap_recovery_us"] == pytest.approx(KNOWN_RECOVERY_US, abs=TOLERANCE)


def test_known_run_gate_level_follows_vdd(known_run):
    values = figures(run_post(known_run, ZAP + CLAMP, vdd="1.0"))
    assert values["big_gate_rises"] == 1
    assert values["big_gate_falls"] == 1


def test_known_run_output_only(known_run):
    values = figures(run_post(known_run, ZAP, vdd=None))
    assert values == pytest.approx({"zap_recovery_us": KNOWN_RECOVERY_US}, abs=TOLERANCE)


def test_known_run_in_nanoseconds(known_run):
    values = figures(run_post(known_run, ZAP + ["--unit", "ns"]))
    assert values["zap_recovery_ns"] == pytest.approx(1000 * KNOWN_RECOVERY_US, abs=0.1)


# raw files written here: two supply edges, up at 1 us and down at 4 us

US = 1e-6
TIME = np.array([0, 0.99, 1.0, 1.05, 1.25, 1.95, 2.0, 2.05, 2.9, 3.0, 3.1, 3.99, 4.0, 4.01, 4.1, 4.6, 7.0]) * US
# After the up edge OUT is 20 mV high at 1.05 us and 5 mV high at 2 us, each falling back
# to its level 0.2 us and 0.05 us later. After the down edge it is 10 mV low at 4.01 us,
# back at 4.1 us. The current is 30 uA at the up edge and -30 uA at 4.01 us.
OUT = [0.55, 0.55, 0.55, 0.57, 0.55, 0.55, 0.555, 0.55, 0.55, 0.55, 0.55, 0.55, 0.55, 0.54, 0.55, 0.55, 0.55]
CURRENT = np.zeros(len(TIME))
CURRENT[2] = 30e-6
CURRENT[13] = -30e-6
WAVES = {"time": TIME, "v(out)": OUT, "v(vss)": np.zeros(len(TIME)), "i(@big[ids])": CURRENT}
STEP = ["--edge", "up:1u", "--edge", "down:4u", "--window", "3u", "--out", "out:vss",
        "--device", "@big[ids]", "--unit", "ns"]
# Each figure ends where the last excursion crosses its band on the way back:
# 30 uA to 0 over 50 ns and 90 ns crosses 10 uA two thirds of the way,
# 5 mV to 0 over 50 ns crosses 4 mV a fifth of the way, 10 mV over 90 ns three fifths.
STEP_ANSWER = {
    "up_release_ns": 50 * 2 / 3,
    "up_recovery_ns": 1000 + 50 / 5,
    "down_release_ns": 10 + 90 * 2 / 3,
    "down_recovery_ns": 10 + 90 * 3 / 5,
}


@pytest.fixture
def steps(tmp_path):
    write_raw(tmp_path / "hbm.raw", WAVES)
    return tmp_path


@pytest.mark.parametrize("order", [1, -1], ids=["edges in order", "edges reversed"])
def test_two_edges(steps, order):
    edges = STEP[:4] if order == 1 else STEP[2:4] + STEP[:2]
    values = figures(run_post(steps, edges + STEP[4:]))
    assert values == pytest.approx(STEP_ANSWER, abs=0.01)


def test_last_excursion_counts_whatever_its_size(steps):
    # the 20 mV and 5 mV excursions swapped: the 20 mV one at 2 us now ends it, crossing
    # 4 mV four fifths of the way back (2.04 us)
    out = list(OUT)
    out[3], out[6] = out[6], out[3]
    write_raw(steps / "hbm.raw", dict(WAVES, **{"v(out)": out}))
    values = figures(run_post(steps, STEP))
    assert values["up_recovery_ns"] == pytest.approx(1040.0, abs=0.01)


def test_output_is_taken_from_its_reference(steps):
    # a 10 mV bump at 3 us on both OUT and VSS changes nothing; on OUT alone it ends the
    # up edge's recovery at 3.06 us
    out = list(OUT)
    out[9] += 0.01
    reference = np.zeros(len(TIME))
    reference[9] = 0.01
    write_raw(steps / "hbm.raw", dict(WAVES, **{"v(out)": out, "v(vss)": reference}))
    assert figures(run_post(steps, STEP)) == pytest.approx(STEP_ANSWER, abs=0.01)

    write_raw(steps / "hbm.raw", dict(WAVES, **{"v(out)": out}))
    assert figures(run_post(steps, STEP))["up_recovery_ns"] == pytest.approx(2060.0, abs=0.01)


def test_never_settled_reads_the_window(steps):
    out = list(OUT)
    out[-1] = 0.56
    write_raw(steps / "hbm.raw", dict(WAVES, **{"v(out)": out}))
    values = figures(run_post(steps, STEP))
    assert values["down_recovery_ns"] == pytest.approx(3000.0, abs=0.01)
    assert values["up_recovery_ns"] == pytest.approx(STEP_ANSWER["up_recovery_ns"], abs=0.01)


# inputs that must fail

def rewrite(change):
    def apply(folder):
        write_raw(folder / "hbm.raw", change(dict(WAVES)))
    return apply


def without(name):
    return rewrite(lambda waves: {key: value for key, value in waves.items() if key != name})


def shortened(waves):
    return {key: np.asarray(value)[:-1] for key, value in waves.items()}


def not_finite(waves):
    out = list(waves["v(out)"])
    out[6] = np.nan
    return dict(waves, **{"v(out)": out})


def time_backwards(waves):
    time = np.array(waves["time"])
    time[4], time[5] = time[5], time[4]
    return dict(waves, time=time)


def remove_raw(folder):
    (folder / "hbm.raw").unlink()


def cut_raw(folder):
    path = folder / "hbm.raw"
    path.write_bytes(path.read_bytes()[:-24])


BREAKERS = {
    "raw missing": remove_raw,
    "raw truncated": cut_raw,
    "output not in raw": without("v(out)"),
    "reference not in raw": without("v(vss)"),
    "device not in raw": without("i(@big[ids])"),
    "run shorter than the last window": rewrite(shortened),
    "output not finite": rewrite(not_finite),
    "time not rising": rewrite(time_backwards),
}


@pytest.mark.parametrize("breaker", BREAKERS.values(), ids=BREAKERS.keys())
def test_bad_input_fails(steps, breaker):
    breaker(steps)
    assert_fails(run_post(steps, STEP))


@pytest.mark.parametrize("arguments", [
    ["--edge", "up:1u", "--edge", "down:3.5u", "--window", "3u", "--out", "out:vss"],
    ["--edge", "up:1u", "--edge", "up:4u", "--window", "3u", "--out", "out:vss"],
    ["--edge", "up:5n", "--window", "3u", "--out", "out:vss"],
    ["--edge", "up:1u", "--window", "0", "--out", "out:vss"],
    ["--edge", "up", "--window", "3u", "--out", "out:vss"],
    ["--edge", "up:1x", "--window", "3u", "--out", "out:vss"],
    ["--edge", "up:1u", "--window", "3u", "--out", "out"],
    ["--edge", "up:1u", "--window", "3u"],
    ["--window", "3u", "--out", "out:vss"],
    ["--edge", "up:1u", "--window", "3u", "--out", "out:vss", "--unit", "ms"],
], ids=["windows overlap", "names repeat", "no level before the edge", "empty window", "edge without time",
        "garbled time", "output without reference", "no output", "no edge", "unknown unit"])
def test_bad_arguments_fail(steps, arguments):
    assert_fails(run_post(steps, arguments))


@pytest.mark.parametrize("vdd", [None, "", "1.2V", "0", "nan"])
def test_gate_level_needs_the_supply(known_run, vdd):
    assert_fails(run_post(known_run, ZAP + CLAMP, vdd=vdd))


def test_gate_not_in_raw_fails(known_run):
    assert_fails(run_post(known_run, ZAP + ["--big-gate", "bg:nowhere"]))


def test_unset_run_folder_fails(known_run):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    assert_fails(run_post(None, ZAP, environment=environment))
