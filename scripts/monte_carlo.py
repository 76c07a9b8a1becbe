#!/usr/bin/env python3
"""The model's Monte Carlo beside transistor mismatch samples on seeds the fit never saw: doc/monte_carlo.csv and doc/monte_carlo.png."""

import csv
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
from bench import MISMATCH_SAMPLES, SAMPLES, BenchError, parse_figures  # noqa: E402

RUNS = ROOT / "build/monte_carlo"
LIMITS = ROOT / "signoff/faiwick.limits.toml"
TRANSISTOR_SAMPLES = 100
JOBS = 2

# The model bench fits on seeds 1 to 40 whatever signoff passes it, and a plain sampled run would use the
# same seeds, so the transistors' runs take signoff's next seed set.
SEED_SET = 1

# corner, the configuration that holds it
CORNERS = [
    ("slow_1p08V_m40C", "signoff/faiwick.toml"),
    ("ss_1p08V_m40C_bcs", "signoff/crossings.toml"),
]

# printed name, transistors' bench, specification row, figure, unit
FIGURES = [
    ("bw_mhz", "ac", "bandwidth", "bandwidth", "MHz"),
    ("peaking_db", "ac", "peaking", "peaking", "dB"),
    ("offset_mv", "dc", "offset_mismatch", "output offset", "mV"),
    ("zt_kohm", "ac", "transimpedance", "transimpedance", "kOhm"),
]

COLUMNS = [
    "corner", "figure", "unit", "limit",
    "model_draws", "fit_seeds", "model_mean", "model_sigma", "model_min", "model_max", "model_meeting",
    "transistor_samples", "transistor_seeds", "transistor_mean", "transistor_sigma", "transistor_min",
    "transistor_max", "transistor_meeting", "sigma_ratio",
]


def fail(message):
    raise SystemExit(f"monte_carlo: {message}")


def signoff_sim(config, bench, corner, out, *arguments):
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", str(out), "-j", str(JOBS), *arguments]
    if subprocess.run(command, cwd=ROOT).returncode != 0:
        fail(f"{' '.join(command)} failed")


# ---------------------------------------------------------------- seeds


def option_seed(path):
    """The seed of the one .option line of a deck that sets one."""
    path = Path(path)
    if not path.is_file():
        fail(f"no {path}")
    seeds = re.findall(r"^\.option\s.*\bseed=(\d+)\b", path.read_text(), re.I | re.M)
    if len(seeds) != 1:
        fail(f"{path}: {len(seeds)} .option lines with a seed")
    return int(seeds[0])


def fitting_seeds(folder, count=MISMATCH_SAMPLES):
    """The seeds of the mismatch runs that a model run was fitted to, from the headers it wrote."""
    headers = sorted(Path(folder).glob("header_sample_*.spice"))
    if len(headers) != count:
        fail(f"{folder}: {len(headers)} fitted samples, not {count}")
    seeds = {option_seed(header) for header in headers}
    if len(seeds) != count:
        fail(f"{folder}: the fitted samples repeat a seed")
    return seeds


def sample_runs(folder, corner, count=TRANSISTOR_SAMPLES):
    """{seed: run folder} of the mismatch samples of one bench and corner; each deck's seed must match its folder."""
    runs = {}
    for run in Path(folder).glob(f"{corner}_sample_*"):
        suffix = run.name.removeprefix(f"{corner}_sample_")
        if not suffix.isdigit():
            fail(f"{run}: not a sample folder")
        seed = option_seed(run / "run.sp")
        if seed != int(suffix):
            fail(f"{run}: its deck uses seed {seed}")
        runs[seed] = run
    if len(runs) != count:
        fail(f"{folder}: {len(runs)} samples at {corner}, not {count}")
    return dict(sorted(runs.items()))


def unseen(seeds, fitted):
    """Stops when a transistor sample shares its seed, and so its devices, with a sample the model was fitted to."""
    shared = sorted(set(seeds) & set(fitted))
    if shared:
        fail(f"{len(shared)} transistor seeds ({shared[0]} to {shared[-1]}) are among the fitting seeds")


def seed_span(seeds):
    seeds = sorted(seeds)
    return f"{seeds[0]} to {seeds[-1]}"


# ---------------------------------------------------------------- figures


def sample_figures(folder, corner, names, count=TRANSISTOR_SAMPLES):
    """The seeds and {name: values} of each mismatch sample; every sample must print every name once."""
    runs = sample_runs(folder, corner, count)
    values = {name: [] for name in names}
    for run in runs.values():
        log = run / "run.log"
        if not log.is_file():
            fail(f"no {log}")
        try:
            printed = parse_figures(log.read_text(), names)
        except BenchError as error:
            fail(f"{log}: {error}")
        for name in names:
            values[name].append(printed[name])
    return list(runs), {name: np.array(column) for name, column in values.items()}


def read_samples(path, count=SAMPLES):
    """The model's draws as its bench wrote them."""
    path = Path(path)
    if not path.is_file():
        fail(f"no {path}")
    with open(path, newline="") as table:
        rows = list(csv.DictReader(table))
    if len(rows) != count:
        fail(f"{path} holds {len(rows)} samples, not {count}")
    columns = {}
    for name in ["bw_mhz", "peaking_db", "offset_mv", "zt_kohm", "pass"]:
        try:
            columns[name] = np.array([float(row[name]) for row in rows])
        except (KeyError, TypeError, ValueError):
            fail(f"{path}: column {name} unreadable")
        if not np.all(np.isfinite(columns[name])):
            fail(f"{path}: column {name} is not finite")
    return columns


def read_bounds(path=LIMITS):
    """{printed name: (min, max)} from the specification rows of FIGURES; a side the row leaves open is None."""
    try:
        rows = {spec["name"]: spec for spec in tomllib.loads(Path(path).read_text())["spec"]}
    except (OSError, KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        fail(f"{path}: {error}")
    bounds = {}
    for key, _, row, _, _ in FIGURES:
        if row not in rows:
            fail(f"{path}: no row {row}")
        low, high = rows[row].get("min"), rows[row].get("max")
        if low is None and high is None:
            fail(f"{path}: row {row} has no bound")
        bounds[key] = (low, high)
    return bounds


def limit_text(low, high):
    if low is None:
        return f"at most {high:g}"
    if high is None:
        return f"at least {low:g}"
    return f"{low:g} to {high:g}"


def meeting(values, low, high):
    values = np.asarray(values, dtype=float)
    inside = np.ones(values.shape, dtype=bool)
    if low is not None:
        inside &= values >= low
    if high is not None:
        inside &= values <= high
    return int(inside.sum())


def summary(values):
    """min, mean, sigma (n - 1) and max."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        fail("a figure needs two or more finite samples")
    return values.min(), values.mean(), values.std(ddof=1), values.max()


def compare(model, transistors, low, high):
    """One figure at one corner: each side's count, summary and count meeting the row, and the sigma ratio."""
    sides = {}
    for side, values in [("model", model), ("transistor", transistors)]:
        smallest, mean, sigma, largest = summary(values)
        sides[side] = {"count": len(values), "mean": mean, "sigma": sigma, "min": smallest, "max": largest,
                       "meeting": meeting(values, low, high)}
    if not sides["transistor"]["sigma"] > 0:
        fail("the transistor samples do not spread, so no sigma ratio can be given")
    sides["ratio"] = sides["model"]["sigma"] / sides["transistor"]["sigma"]
    return sides


# ---------------------------------------------------------------- runs


def corner_runs(corner, config):
    """The model's draws, its fitting seeds, and the transistors' seeds and figures of each bench at one corner."""
    out = RUNS / corner
    signoff_sim(config, "model", corner, out / "model")
    model_run = out / "model/spec/model" / corner
    model = read_samples(model_run / "mc_samples.csv")
    fitted = fitting_seeds(model_run)

    seeds, transistors = {}, {}
    for bench in ["ac", "dc"]:
        signoff_sim(config, bench, corner, out / bench, "--samples", str(TRANSISTOR_SAMPLES), "--seed", str(SEED_SET))
        names = [key for key, figure_bench, _, _, _ in FIGURES if figure_bench == bench]
        seeds[bench], values = sample_figures(out / bench / "spec" / bench, corner, names, TRANSISTOR_SAMPLES)
        unseen(seeds[bench], fitted)
        transistors.update(values)
    return model, fitted, seeds, transistors


def table_rows(corner, model, fitted, seeds, transistors, bounds):
    rows = []
    for key, bench, _, name, unit in FIGURES:
        low, high = bounds[key]
        sides = compare(model[key], transistors[key], low, high)
        m, t = sides["model"], sides["transistor"]
        rows.append([
            corner, name, unit, limit_text(low, high),
            m["count"], seed_span(fitted), f"{m['mean']:.5g}", f"{m['sigma']:.3g}", f"{m['min']:.5g}",
            f"{m['max']:.5g}", m["meeting"],
            t["count"], seed_span(seeds[bench]), f"{t['mean']:.5g}", f"{t['sigma']:.3g}", f"{t['min']:.5g}",
            f"{t['max']:.5g}", t["meeting"], f"{sides['ratio']:.2f}",
        ])
    return rows


def write_table(path, rows):
    with open(path, "w", newline="") as out:
        out.write("# generated by scripts/monte_carlo.py (make monte-carlo); sigma_ratio is model over transistors\n")
        writer = csv.writer(out)
        writer.writerow(COLUMNS)
        writer.writerows(rows)


def plot(path, results, bounds):
    figure, axes = plt.subplots(len(results), len(FIGURES), figsize=(12, 2.5 * len(results)), dpi=100, squeeze=False)
    for row, (corner, (model, _, _, transistors)) in zip(axes, results.items()):
        for axis, (key, _, _, name, unit) in zip(row, FIGURES):
            edges = np.histogram_bin_edges(np.concatenate([model[key], transistors[key]]), bins=25)
            axis.hist(model[key], bins=edges, density=True, color="tab:blue", alpha=0.6, label="model")
            axis.hist(transistors[key], bins=edges, density=True, histtype="step", color="k", label="transistors")
            for bound in bounds[key]:
                if bound is not None and edges[0] <= bound <= edges[-1]:
                    axis.axvline(bound, color="tab:red", linewidth=1)
            axis.set_xlabel(f"{name} ({unit})", fontsize=8)
            axis.tick_params(labelsize=7)
            axis.set_yticks([])
        row[0].set_ylabel(corner, fontsize=8)
    axes[0][0].legend(fontsize=7)
    figure.suptitle(
        f"Mismatch at two corners: {SAMPLES} model draws (filled) and {TRANSISTOR_SAMPLES} transistor samples "
        "on unfitted seeds (line)",
        fontsize=9,
    )
    figure.tight_layout()
    figure.savefig(path)


def main():
    bounds = read_bounds()
    results = {corner: corner_runs(corner, config) for corner, config in CORNERS}

    rows = [row for corner, result in results.items() for row in table_rows(corner, *result, bounds)]
    write_table(ROOT / "doc/monte_carlo.csv", rows)
    plot(ROOT / "doc/monte_carlo.png", results, bounds)

    for corner, (model, fitted, seeds, _) in results.items():
        print(f"\n{corner}: model fitted on seeds {seed_span(fitted)}, {SAMPLES} draws;"
              f" transistors on seeds {seed_span(seeds['ac'])} (ac) and {seed_span(seeds['dc'])} (dc)")
        for row in (dict(zip(COLUMNS, row)) for row in rows):
            if row["corner"] == corner:
                print(f"  {row['figure']:15s} {row['unit']:4s} model {row['model_mean']:>8s} sigma {row['model_sigma']:>8s}"
                      f"   transistors {row['transistor_mean']:>8s} sigma {row['transistor_sigma']:>8s}"
                      f"   sigma ratio {row['sigma_ratio']}")
        print(f"  mc_pass {int(model['pass'].sum())} of {len(model['pass'])}")


if __name__ == "__main__":
    main()
