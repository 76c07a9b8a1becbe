#!/usr/bin/env python3
"""Stand-in for ngspice in the model bench's tests: answers its decks with known figures, or fails as told."""

import math
import os
import random
import re
import sys
from pathlib import Path

TWO_PI = 2 * math.pi
LUMP = TWO_PI * 10e6


def sample_values(seed):
    """OTA, RF, CF and offset of one open-loop run; seed 0 is the nominal run."""
    rng = random.Random(seed)
    g = [rng.gauss(0, 1) if seed else 0.0 for _ in range(6)]
    return {
        "a0": 920 * math.exp(0.016 * g[0]),
        "p1": TWO_PI * 81.7e3 * math.exp(-0.065 * g[0]),
        "p2": TWO_PI * 231e6 * math.exp(0.13 * g[0] + 0.01 * g[1]),
        "z": -TWO_PI * 1.76e9 * math.exp(-0.05 * g[0] + 0.02 * g[2]),
        "rf": 21.68e3 * math.exp(0.002 * g[3]),
        "cf": 0.766e-12 * math.exp(0.0005 * g[4]),
        "v_os": 0.55e-3 + 0.7e-3 * g[5],
    }


def gain(values, f):
    s = 1j * TWO_PI * f
    return values["a0"] * (1 + s / values["z"]) / ((1 + s / values["p1"]) * (1 + s / values["p2"]))


def figures(values):
    return {
        "v_os": values["v_os"], "idd": 0.4e-3, "rf": values["rf"], "cf": values["cf"], "vout_10ua": 0.217,
        "i_leak": 1e-14,
        "y_os_re": 1 / 21.7e3, "y_os_im": LUMP * 0.766e-12,
        "y_in_im": LUMP * 4.2e-12, "y_so_im": LUMP * 0.766e-12, "y_sg_im": LUMP * 0.134e-12,
        "y_gs_re": 1 / 1346, "y_gg_im": LUMP * 0.5e-12, "y_gs_im": LUMP * 0.2e-12,
        "zt_kohm": 21.65, "bw_mhz": 12.98, "peaking_db": 0.12,
    }


def write_data(path, vectors, values):
    if path.name == "en.txt":
        grid = [10 ** (3 + k / 20) for k in range(81)]
        rows = [[f, 5e-9] for f in grid]
    else:
        grid = [10 ** (2 + k / 40) for k in range(281)]
        rows = []
        for f in grid:
            a = gain(values, f)
            y = 1j * TWO_PI * f * 0.13e-12
            rows.append([f, a.real, f, a.imag, f, y.real, f, y.imag][: 2 * len(vectors)])
    path.write_text("".join(" ".join(f"{number:.12e}" for number in row) + "\n" for row in rows))


def main():
    deck_path = Path(sys.argv[-1])
    deck = deck_path.read_text()
    name = deck_path.stem
    fault, _, target = os.environ.get("FAKE_NGSPICE_FAULT", "").partition(":")
    fault = fault if name == target else ""
    match = re.fullmatch(r"open_loop_sample_(\d+)", name)
    values = sample_values(int(match.group(1)) if match else 0)

    if fault == "stop":
        print("Error: timestep too small")
        sys.exit(1)
    printed = figures(values)
    if fault == "off":
        printed["idd"] = 1e-9
    for line in deck.splitlines():
        echo = re.match(r"\s*echo (\w+) = ", line)
        if echo:
            value = printed.get(echo.group(1), 0.0)
            if fault == "garbage" and echo.group(1) == "v_os":
                print("v_os = 0.4.1e-3")
            elif fault == "nan" and echo.group(1) == "rf":
                print("rf = nan")
            else:
                print(f"{echo.group(1)} = {value:.9g}")
        data = re.match(r"wrdata (\S+) (.+)", line)
        if data and fault != "missing":
            write_data(deck_path.parent / data.group(1), data.group(2).split(), values)


if __name__ == "__main__":
    main()
