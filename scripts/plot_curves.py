#!/usr/bin/env python3
"""Datasheet plots from the ac and hbm_ps runs that `make plots` leaves in build/."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from hbm_post import read_raw  # noqa: E402

RUNS = Path("build/signoff")
AC_RUN = RUNS / "faiwick.sim.ac/spec/ac/typ_1p20V_27C"
HBM_RUN = RUNS / "faiwick.sim.hbm_ps/spec/hbm_ps/typ_1p20V_27C_vesd_2000.0"


def plot_ac(path):
    frequency, zt = np.loadtxt(AC_RUN / "ac_curve.txt", unpack=True)
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.semilogx(frequency, 20 * np.log10(zt / zt[0]))
    axis.axhline(-3, color="grey", linewidth=0.8, linestyle=":")
    axis.set_xlim(1e5, 1e9)
    axis.set_ylim(-30, 3)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("Zt / Zt(100 kHz) (dB)")
    axis.set_title(f"Transimpedance, schematic, typ_1p20V_27C ({zt[0] / 1e3:.2f} kOhm)")
    axis.grid(True, which="both", linewidth=0.3)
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
    axis.set_title("HBM PS, 2000 V, schematic, typ_1p20V_27C")
    axis.legend(fontsize=8)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    plot_ac("doc/ac_typ.png")
    plot_hbm("doc/hbm_ps_typ.png")
