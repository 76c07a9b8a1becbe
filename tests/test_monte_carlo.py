"""Reading the transistors' mismatch samples and the model's draws for the Monte Carlo table."""

import csv
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import monte_carlo  # noqa: E402

CORNER = "slow_1p08V_m40C"
CASES = Path(__file__).resolve().parent / "cases"
NAMES = ["bw_mhz", "peaking_db"]


def write_runs(folder, samples):
    """One sample folder for each (seed, bandwidth, peaking), as signoff sim leaves them."""
    for seed, bw, peaking in samples:
        run = Path(folder) / f"{CORNER}_sample_{seed}"
        run.mkdir(parents=True)
        (run / "run.sp").write_text(f"title\n.lib models.lib mos_ss_mismatch\n.option seed={seed} method=gear\n.end\n")
        (run / "run.log").write_text(
            f"Doing analysis at TEMP = -40.000000\nbw_mhz = {bw}\npeaking_db = {peaking}\nNote: done\n"
        )


SAMPLES = [(10001, 12.9, 0.2), (10002, 13.1, 0.1), (10003, 13.0, 0.3)]


# transistor samples


def test_sample_figures_known_answer(tmp_path):
    write_runs(tmp_path, reversed(SAMPLES))
    seeds, got = monte_carlo.sample_figures(tmp_path, CORNER, NAMES, count=3)
    assert seeds == [10001, 10002, 10003]
    assert got["bw_mhz"].tolist() == [12.9, 13.1, 13.0]
    assert got["peaking_db"].tolist() == [0.2, 0.1, 0.3]


@pytest.mark.parametrize(
    "damage",
    ["missing run", "missing log", "missing figure", "garbled figure", "not a number", "twice",
     "no deck", "deck without a seed", "deck with two seeds", "deck on another seed", "odd folder"],
)
def test_sample_figures_fails_on_a_bad_sample(tmp_path, damage):
    write_runs(tmp_path, SAMPLES)
    run = tmp_path / f"{CORNER}_sample_10002"
    log, deck = run / "run.log", run / "run.sp"
    if damage == "missing run":
        for path in run.iterdir():
            path.unlink()
        run.rmdir()
    elif damage == "missing log":
        log.unlink()
    elif damage == "missing figure":
        log.write_text("bw_mhz = 13.1\n")
    elif damage == "garbled figure":
        log.write_text("bw_mhz = 13.1\npeaking_db = 0.1.2\n")
    elif damage == "not a number":
        log.write_text("bw_mhz = 13.1\npeaking_db = nan\n")
    elif damage == "twice":
        log.write_text("bw_mhz = 13.1\npeaking_db = 0.1\nbw_mhz = 13.2\n")
    elif damage == "no deck":
        deck.unlink()
    elif damage == "deck without a seed":
        deck.write_text("title\n.option method=gear\n.end\n")
    elif damage == "deck with two seeds":
        deck.write_text("title\n.option seed=10002\n.option seed=10002\n.end\n")
    elif damage == "deck on another seed":
        deck.write_text("title\n.option seed=2 method=gear\n.end\n")
    else:
        run.rename(tmp_path / f"{CORNER}_sample_x")
    with pytest.raises(SystemExit):
        monte_carlo.sample_figures(tmp_path, CORNER, NAMES, count=3)


@pytest.mark.parametrize("samples", [SAMPLES[:2], SAMPLES + [(10004, 13.2, 0.2)]])
def test_sample_figures_counts_every_sample(tmp_path, samples):
    write_runs(tmp_path, samples)
    with pytest.raises(SystemExit):
        monte_carlo.sample_figures(tmp_path, CORNER, NAMES, count=3)


def test_sample_figures_leaves_the_nominal_run_out(tmp_path):
    write_runs(tmp_path, SAMPLES)
    (tmp_path / CORNER).mkdir()
    seeds, _ = monte_carlo.sample_figures(tmp_path, CORNER, NAMES, count=3)
    assert seeds == [10001, 10002, 10003]


# fitting seeds


def write_headers(folder, seeds):
    for k, seed in enumerate(seeds, 1):
        (Path(folder) / f"header_sample_{k}.spice").write_text(f".lib x.lib mos_ss_mismatch\n.option seed={seed} reltol=1e-4\n")


def test_fitting_seeds_known_answer(tmp_path):
    write_headers(tmp_path, [1, 2, 3])
    assert monte_carlo.fitting_seeds(tmp_path, count=3) == {1, 2, 3}


@pytest.mark.parametrize("seeds", [[1, 2], [1, 2, 3, 4], [1, 2, 2]])
def test_fitting_seeds_fails_on_a_short_or_repeated_set(tmp_path, seeds):
    write_headers(tmp_path, seeds)
    with pytest.raises(SystemExit):
        monte_carlo.fitting_seeds(tmp_path, count=3)


def test_fitting_seeds_fails_on_a_header_without_a_seed(tmp_path):
    write_headers(tmp_path, [1, 2, 3])
    (tmp_path / "header_sample_2.spice").write_text(".option reltol=1e-4\n")
    with pytest.raises(SystemExit):
        monte_carlo.fitting_seeds(tmp_path, count=3)


def test_unseen_passes_a_disjoint_set():
    monte_carlo.unseen(range(10001, 10101), range(1, 41))


@pytest.mark.parametrize(
    "seeds, fitted",
    [(range(1, 101), range(1, 41)), (range(40, 140), range(1, 41)), (range(1, 41), range(40, 140)), ([7], [7])],
)
def test_unseen_fails_on_a_shared_seed(seeds, fitted):
    with pytest.raises(SystemExit):
        monte_carlo.unseen(seeds, fitted)


# model draws


HEADER = "sample,bw_mhz,peaking_db,offset_mv,zt_kohm,pass\n"


def test_read_samples_known_answer(tmp_path):
    path = tmp_path / "mc_samples.csv"
    path.write_text(HEADER + "0,12.8,0.14,0.5,21.6,1\n1,12.7,0.15,-0.4,21.7,1\n")
    got = monte_carlo.read_samples(path, count=2)
    assert got["bw_mhz"].tolist() == [12.8, 12.7]
    assert got["offset_mv"].tolist() == [0.5, -0.4]
    assert got["zt_kohm"].tolist() == [21.6, 21.7]


@pytest.mark.parametrize(
    "body",
    [
        "0,12.8,0.14,0.5,21.6,1\n",  # one short
        "0,12.8,0.14,0.5,21.6,1\n1,12.7,x,-0.4,21.7,1\n",  # garbled
        "0,12.8,0.14,0.5,21.6,1\n1,12.7,nan,-0.4,21.7,1\n",  # not finite
        "0,12.8,0.14,0.5,21.6,1\n1,12.7,0.15,-0.4\n",  # no transimpedance
    ],
)
def test_read_samples_fails_on_short_or_garbled(tmp_path, body):
    path = tmp_path / "mc_samples.csv"
    path.write_text(HEADER + body)
    with pytest.raises(SystemExit):
        monte_carlo.read_samples(path, count=2)


def test_read_samples_fails_on_a_missing_file(tmp_path):
    with pytest.raises(SystemExit):
        monte_carlo.read_samples(tmp_path / "mc_samples.csv", count=2)


# rows and figures


def test_read_bounds_known_answer():
    bounds = monte_carlo.read_bounds(CASES / "monte_carlo_limits.toml")
    assert bounds == {
        "bw_mhz": (10, None),
        "peaking_db": (None, 1.0),
        "offset_mv": (-30, 25),
        "zt_kohm": (17.6, 22.4),
    }


@pytest.mark.parametrize(
    "edit",
    [
        ('name = "peaking"', 'name = "peaking_stretch"'),  # row missing
        ("max = 1.0\n", "\n"),  # row without a bound
        ("min = 10\n", "min = 10\nmin = 11\n"),  # not TOML
    ],
)
def test_read_bounds_fails_on_a_missing_or_garbled_row(tmp_path, edit):
    path = tmp_path / "limits.toml"
    path.write_text((CASES / "monte_carlo_limits.toml").read_text().replace(*edit, 1))
    with pytest.raises(SystemExit):
        monte_carlo.read_bounds(path)


def test_read_bounds_fails_on_a_missing_file(tmp_path):
    with pytest.raises(SystemExit):
        monte_carlo.read_bounds(tmp_path / "limits.toml")


def test_project_rows_are_read():
    bounds = monte_carlo.read_bounds()
    assert bounds["zt_kohm"] == (17.6, 22.4)
    assert bounds["bw_mhz"] == (10, None)


def test_limit_text():
    assert monte_carlo.limit_text(10, None) == "at least 10"
    assert monte_carlo.limit_text(None, 1.0) == "at most 1"
    assert monte_carlo.limit_text(17.6, 22.4) == "17.6 to 22.4"


@pytest.mark.parametrize("order", [1, -1])
def test_meeting_counts_both_edges(order):
    values = [17.5, 17.6, 20.0, 22.4, 22.5][::order]
    assert monte_carlo.meeting(values, 17.6, 22.4) == 3
    assert monte_carlo.meeting(values, 17.6, None) == 4
    assert monte_carlo.meeting(values, None, 17.6) == 2


def test_summary_known_answer():
    for values in ([1.0, 3.0, 5.0], [5.0, 3.0, 1.0]):
        low, mean, sigma, high = monte_carlo.summary(values)
        assert (low, mean, high) == (1.0, 3.0, 5.0)
        assert sigma == pytest.approx(2.0)


@pytest.mark.parametrize("values", [[1.0, np.nan], [1.0]])
def test_summary_fails_on_too_few_or_garbled(values):
    with pytest.raises(SystemExit):
        monte_carlo.summary(values)


def test_compare_gives_model_over_transistors():
    sides = monte_carlo.compare([1.0, 3.0, 5.0], [2.0, 3.0, 4.0], None, 4.5)
    assert sides["ratio"] == pytest.approx(2.0)
    assert sides["model"]["meeting"] == 2
    assert sides["transistor"]["meeting"] == 3
    assert sides["transistor"]["count"] == 3
    assert monte_carlo.compare([2.0, 3.0, 4.0], [1.0, 3.0, 5.0], None, None)["ratio"] == pytest.approx(0.5)


def test_compare_fails_when_the_transistors_do_not_spread():
    with pytest.raises(SystemExit):
        monte_carlo.compare([1.0, 3.0], [2.0, 2.0], None, None)


def figure_set(offset):
    return {
        "bw_mhz": np.array([12.0, 12.2, 12.4]) + offset,
        "peaking_db": np.array([0.1, 0.2, 0.6]),
        "offset_mv": np.array([-1.0, 0.0, 1.0]) * (1 + offset),
        "zt_kohm": np.array([17.5, 17.7, 17.9]),
    }


def test_table_known_answer(tmp_path):
    model = figure_set(0.0)
    transistors = figure_set(1.0)
    seeds = {"ac": [10001, 10002, 10003], "dc": [10001, 10002, 10003]}
    bounds = monte_carlo.read_bounds(CASES / "monte_carlo_limits.toml")
    rows = monte_carlo.table_rows(CORNER, model, {1, 2, 3}, seeds, transistors, bounds)
    path = tmp_path / "monte_carlo.csv"
    monte_carlo.write_table(path, rows)

    lines = path.read_text().splitlines()
    assert lines[0].startswith("# generated by scripts/monte_carlo.py")
    table = {row["figure"]: row for row in csv.DictReader(lines[1:])}
    assert list(table) == ["bandwidth", "peaking", "output offset", "transimpedance"]
    assert table["bandwidth"]["model_mean"] == "12.2"
    assert table["bandwidth"]["transistor_mean"] == "13.2"
    assert table["bandwidth"]["sigma_ratio"] == "1.00"
    assert table["output offset"]["sigma_ratio"] == "0.50"
    assert table["output offset"]["limit"] == "-30 to 25"
    assert table["transimpedance"]["limit"] == "17.6 to 22.4"
    assert table["transimpedance"]["model_meeting"] == "2"
    assert table["peaking"]["model_meeting"] == "3"
    assert table["transimpedance"]["fit_seeds"] == "1 to 3"
    assert table["transimpedance"]["transistor_seeds"] == "10001 to 10003"


# one corner through fake runs


def fake_signoff(transistor_seed):
    """Writes what signoff sim leaves for the model, ac and dc benches; sample k uses transistor_seed(k)."""

    def run(config, bench, corner, out, *arguments):
        folder = Path(out) / "spec" / bench
        if bench == "model":
            folder = folder / corner
            folder.mkdir(parents=True)
            write_headers(folder, range(1, monte_carlo.MISMATCH_SAMPLES + 1))
            rows = "".join(f"{k},12.{k % 7},0.1,{k % 5 - 2},21.{k % 3},1\n" for k in range(monte_carlo.SAMPLES))
            (folder / "mc_samples.csv").write_text(HEADER + rows)
            return
        for k in range(1, monte_carlo.TRANSISTOR_SAMPLES + 1):
            seed = transistor_seed(k)
            sample = folder / f"{corner}_sample_{seed}"
            sample.mkdir(parents=True)
            (sample / "run.sp").write_text(f"title\n.option seed={seed}\n.end\n")
            (sample / "run.log").write_text(
                f"zt_kohm = 21.{k % 4}\nbw_mhz = 12.{k % 6}\npeaking_db = 0.{k % 3}\noffset_mv = {k % 5 - 2}\n"
            )

    return run


def test_corner_runs_on_unseen_seeds(tmp_path, monkeypatch):
    monkeypatch.setattr(monte_carlo, "RUNS", tmp_path)
    monkeypatch.setattr(monte_carlo, "signoff_sim", fake_signoff(lambda k: 10000 + k))
    model, fitted, seeds, transistors = monte_carlo.corner_runs(CORNER, "signoff/faiwick.toml")
    assert fitted == set(range(1, 41))
    assert seeds["ac"] == list(range(10001, 10101))
    assert len(model["zt_kohm"]) == 200
    assert sorted(transistors) == ["bw_mhz", "offset_mv", "peaking_db", "zt_kohm"]
    assert all(len(values) == 100 for values in transistors.values())


def test_corner_runs_fails_on_the_fitting_seeds(tmp_path, monkeypatch):
    monkeypatch.setattr(monte_carlo, "RUNS", tmp_path)
    monkeypatch.setattr(monte_carlo, "signoff_sim", fake_signoff(lambda k: k))
    with pytest.raises(SystemExit, match="fitting seeds"):
        monte_carlo.corner_runs(CORNER, "signoff/faiwick.toml")
