#!/usr/bin/env python3
"""Datasheet plots from the runs that `make plots` leaves in build/."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from hbm_post import read_raw  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
from bench import channel_from_json  # noqa: E402

RUNS = Path("build/signoff")
CORNERS = ["typ_1p20V_27C", "slow_1p08V_105C", "slow_1p08V_m40C", "fast_1p32V_m40C"]
HBM_RUN = RUNS / "faiwick.sim.hbm_ps/spec/hbm_ps/typ_1p20V_27C_vesd_2000.0"


def model_run(corner):
    return json.loads((RUNS / f"faiwick.sim.model/spec/model/{corner}/model.json").read_text())


def corner_axes():
    figure, axis = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    return figure, axis, zip(CORNERS, ["k", "tab:red", "tab:blue", "tab:green"])


def finish_frequency_plot(figure, axis, path, xlim, ylabel, title):
    axis.set_xlim(*xlim)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)


def plot_ac(path):
    figure, axis, corners = corner_axes()
    for corner, color in corners:
        frequency, zt = np.loadtxt(RUNS / f"faiwick.sim.ac/spec/ac/{corner}/ac_curve.txt", unpack=True)
        axis.semilogx(frequency, zt / 1e3, color=color, label=corner)
        model = channel_from_json(model_run(corner))
        model_zt = np.abs(model.transimpedance(2j * np.pi * frequency))
        axis.semilogx(frequency, model_zt / 1e3, color=color, linestyle="--", linewidth=0.8)
    finish_frequency_plot(
        figure, axis, path, (1e5, 1e9), "|Zt| (kOhm)", "Transimpedance, extracted core (solid) and model (dashed)"
    )


def plot_noise(path):
    figure, axis, corners = corner_axes()
    for corner, color in corners:
        frequency, density = np.loadtxt(RUNS / f"faiwick.sim.noise/spec/noise/{corner}/noise_curve.txt", unpack=True)
        axis.loglog(frequency, density * 1e12, color=color, label=corner)
        f_en, e_n = np.loadtxt(RUNS / f"faiwick.sim.model/spec/model/{corner}/en.txt", unpack=True)
        model = channel_from_json(model_run(corner))
        axis.loglog(f_en, model.input_noise_density(f_en, e_n) * 1e12, color=color, linestyle="--", linewidth=0.8)
    finish_frequency_plot(
        figure, axis, path, (1e3, 1e7), "input noise (pA/sqrt(Hz))",
        "Input-referred noise, extracted core (solid) and model (dashed)",
    )


def plot_ramp(path):
    runs = sorted((RUNS / "faiwick.sim.ramp/spec/ramp").glob("typ_1p20V_27C*/ramp_curve.txt"))
    if len(runs) != 1:
        raise SystemExit(f"plot_curves: {len(runs)} ramp runs at typ_1p20V_27C, not one")
    time, vdd, _, current = np.loadtxt(runs[0], unpack=True)
    figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    axis.plot(time * 1e6, vdd, color="k")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VDD (V)")
    other = axis.twinx()
    other.plot(time * 1e6, current * 1e6, color="tab:red")
    other.set_ylabel("supply current (uA)", color="tab:red")
    axis.set_title(f"Clamp on a 10 us ramp to {vdd[-1]:.2f} V, extracted, typical models", fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)


def plot_hbm(path):
    names, data = read_raw(HBM_RUN / "hbm.raw")
    column = {name: k for k, name in enumerate(names)}
    time = np.asarray(data[:, 0]) * 1e9
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    local_ground = data[:, column["v(xdut.vss_t)"]]
    axis.plot(time, data[:, column["v(pad)"]], label="PAD")
    axis.plot(time, data[:, column["v(vdd)"]], label="VDD")
    axis.plot(time, data[:, column["v(xdut.gate)"]] - local_ground, label="GATE from VSS_T")
    axis.set_xscale("symlog", linthresh=10)
    axis.set_xlim(0, 2000)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("voltage (V)")
    axis.set_title("HBM PS, 2000 V, extracted core, typ_1p20V_27C", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    plot_ac("doc/transimpedance.png")
    plot_noise("doc/noise.png")
    plot_ramp("doc/clamp_ramp.png")
    plot_hbm("doc/hbm_ps_typ.png")
