"""Reading the transistors' mismatch samples and the model's draws for the Monte Carlo table."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import monte_carlo  # noqa: E402

CORNER = "slow_1p08V_m40C"


def write_logs(folder, values):
    for sample, (bw, peaking) in enumerate(values, 1):
        run = folder / f"{CORNER}_sample_{sample}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(
            f"Doing analysis at TEMP = -40.000000\nbw_mhz = {bw}\npeaking_db = {peaking}\nNote: done\n"
        )


def test_sample_figures_known_answer(tmp_path):
    write_logs(tmp_path, [(12.9, 0.2), (13.1, 0.1), (13.0, 0.3)])
    got = monte_carlo.sample_figures(tmp_path, CORNER, ["bw_mhz", "peaking_db"], count=3)
    assert got["bw_mhz"].tolist() == [12.9, 13.1, 13.0]
    assert got["peaking_db"].tolist() == [0.2, 0.1, 0.3]


@pytest.mark.parametrize("damage", ["missing run", "missing figure", "garbled figure", "twice"])
def test_sample_figures_fails_on_a_bad_sample(tmp_path, damage):
    write_logs(tmp_path, [(12.9, 0.2), (13.1, 0.1), (13.0, 0.3)])
    log = tmp_path / f"{CORNER}_sample_2" / "run.log"
    if damage == "missing run":
        log.unlink()
    elif damage == "missing figure":
        log.write_text("bw_mhz = 13.1\n")
    elif damage == "garbled figure":
        log.write_text("bw_mhz = 13.1\npeaking_db = 0.1.2\n")
    else:
        log.write_text("bw_mhz = 13.1\npeaking_db = 0.1\nbw_mhz = 13.2\n")
    with pytest.raises(SystemExit):
        monte_carlo.sample_figures(tmp_path, CORNER, ["bw_mhz", "peaking_db"], count=3)


def test_sample_figures_counts_every_sample(tmp_path):
    write_logs(tmp_path, [(12.9, 0.2), (13.1, 0.1)])
    with pytest.raises(SystemExit):
        monte_carlo.sample_figures(tmp_path, CORNER, ["bw_mhz", "peaking_db"], count=3)


HEADER = "sample,bw_mhz,peaking_db,offset_mv,zt_kohm,pass\n"


def test_read_samples_known_answer(tmp_path):
    path = tmp_path / "mc_samples.csv"
    path.write_text(HEADER + "0,12.8,0.14,0.5,21.6,1\n1,12.7,0.15,-0.4,21.7,1\n")
    got = monte_carlo.read_samples(path, count=2)
    assert got["bw_mhz"].tolist() == [12.8, 12.7]
    assert got["offset_mv"].tolist() == [0.5, -0.4]


@pytest.mark.parametrize(
    "body",
    [
        "0,12.8,0.14,0.5,21.6,1\n",  # one short
        "0,12.8,0.14,0.5,21.6,1\n1,12.7,x,-0.4,21.7,1\n",  # garbled
        "0,12.8,0.14,0.5,21.6,1\n1,12.7,nan,-0.4,21.7,1\n",  # not finite
    ],
)
def test_read_samples_fails_on_short_or_garbled(tmp_path, body):
    path = tmp_path / "mc_samples.csv"
    path.write_text(HEADER + body)
    with pytest.raises(SystemExit):
        monte_carlo.read_samples(path, count=2)


def test_summary_known_answer():
    low, mean, sigma, high = monte_carlo.summary([1.0, 3.0, 5.0])
    assert (low, mean, high) == (1.0, 3.0, 5.0)
    assert sigma == pytest.approx(2.0)
    with pytest.raises(SystemExit):
        monte_carlo.summary([1.0, np.nan])
