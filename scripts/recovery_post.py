#!/usr/bin/env python3
"""The clamp's release and the channel's recovery after each disturbance of a powered run, from its raw file."""

import argparse
import os
import sys

import numpy as np

from hbm_post import PostError, read_raw, time_value

# OUT's band is 1 % of the 0.4 V output range, as in the overload deck
OUT_BAND_V = 4e-3
DEVICE_OFF_A = 10e-6
# OUT's level before an edge is read this long before it
LEVEL_LEAD_S = 10e-9
# The big gate is counted at half of VDD, the driver's switching point. There the 6.7 mm
# device carries about 10 mA with 5 V across it, 1 % of its zap current, so a relaxing
# clamp's shallow dips, which leave it carrying 0.1 A or more, are not counted as releases.
GATE_LEVEL_OF_VDD = 0.5
UNITS = {"us": 1e-6, "ns": 1e-9}


class Waves:
    """Signals of one transient by raw-file name."""

    def __init__(self, path):
        names, data = read_raw(path)
        self.path = path
        self.data = data
        self.index = {name: column for column, name in enumerate(names)}
        self.time = np.asarray(data[:, 0])
        if not np.all(np.isfinite(self.time)) or np.any(np.diff(self.time) <= 0):
            raise PostError(f"{path} is garbled: its time axis is not finite and rising")

    def signal(self, name):
        name = name.lower()
        for key in (name, f"v({name})", f"i({name})"):
            if key in self.index:
                values = np.asarray(self.data[:, self.index[key]])
                if not np.all(np.isfinite(values)):
                    raise PostError(f"{self.path}: {name} is not finite")
                return values
        raise PostError(f"{name} is not in {self.path}")

    def difference(self, pair):
        node, reference = pair
        return self.signal(node) - self.signal(reference)


def settling_time(time, deviation, start, end, band):
    """Time from start until deviation stays within band up to end; end - start if it never does.

    The last step out of the band is interpolated.
    """
    inside = (time >= start) & (time <= end)
    samples = np.nonzero(inside)[0]
    outside = samples[np.abs(deviation[samples]) > band]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == samples[-1]:
        return end - start
    before, after = abs(deviation[last]), abs(deviation[last + 1])
    fraction = (before - band) / (before - after)
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return max(crossing, start) - start


def crossings(values, level):
    """Rises and falls of values through level."""
    above = (values > level).astype(int)
    steps = np.diff(above)
    return int(np.count_nonzero(steps == 1)), int(np.count_nonzero(steps == -1))


def edge(text):
    name, colon, moment = text.partition(":")
    if not colon or not name.isidentifier():
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME:TIME")
    return name, time_value(moment)


def node_pair(text):
    node, colon, reference = text.partition(":")
    if not colon or not node or not reference or ":" in reference:
        raise argparse.ArgumentTypeError(f"{text!r} is not NODE:REFERENCE")
    return node, reference


def supply_voltage():
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise PostError("SIGNOFF_VDD is not set")
    try:
        value = float(text)
    except ValueError:
        raise PostError(f"SIGNOFF_VDD is {text!r}, not a voltage") from None
    if not 0 < value < 10:
        raise PostError(f"SIGNOFF_VDD is {value} V")
    return value


def figures(waves, edges, window, out, device, big_gate, unit):
    time = waves.time
    edges = sorted(edges, key=lambda item: item[1])
    for (name, moment), following in zip(edges, edges[1:] + [(None, None)]):
        if moment - LEVEL_LEAD_S < time[0]:
            raise PostError(f"edge {name} at {moment:.3g} s leaves no time to read the level before it")
        if following[1] is not None and moment + window > following[1]:
            raise PostError(f"edge {name}'s window runs into edge {following[0]}")
    if time[-1] < edges[-1][1] + window * (1 - 1e-9):
        raise PostError(f"the run ends at {time[-1]:.3g} s, inside the window of edge {edges[-1][0]}")

    results = {}
    if big_gate:
        level = GATE_LEVEL_OF_VDD * supply_voltage()
        rises, falls = crossings(waves.difference(big_gate), level)
        results["big_gate_rises"] = rises
        results["big_gate_falls"] = falls

    output = waves.difference(out)
    current = waves.signal(device) if device else None
    scale = UNITS[unit]
    for name, moment in edges:
        end = moment + window
        if current is not None:
            release = settling_time(time, current, moment, end, DEVICE_OFF_A)
            results[f"{name}_release_{unit}"] = release / scale
        level = np.interp(moment - LEVEL_LEAD_S, time, output)
        recovery = settling_time(time, output - level, moment, end, OUT_BAND_V)
        results[f"{name}_recovery_{unit}"] = recovery / scale
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--raw", default="hbm.raw", help="raw file in the run's folder")
    parser.add_argument("--edge", type=edge, action="append", required=True, metavar="NAME:TIME",
                        help="a disturbance and when it starts; repeatable")
    parser.add_argument("--window", type=time_value, required=True, metavar="TIME",
                        help="how long after each edge the conditions must hold")
    parser.add_argument("--out", type=node_pair, required=True, metavar="NODE:REFERENCE",
                        help="output and its ground")
    parser.add_argument("--device", metavar="VECTOR", help="saved current of the big clamp device")
    parser.add_argument("--big-gate", type=node_pair, metavar="NODE:REFERENCE",
                        help="big clamp gate and the clamp's own ground")
    parser.add_argument("--unit", choices=UNITS, default="us")
    args = parser.parse_args(argv)

    try:
        if args.window <= 0:
            raise PostError("the window must be longer than 0 s")
        names = [name for name, _ in args.edge]
        if len(set(names)) != len(names):
            raise PostError(f"edge names repeat: {names}")
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise PostError("SIGNOFF_DIR is not set")
        waves = Waves(os.path.join(folder, args.raw))
        results = figures(waves, args.edge, args.window, args.out, args.device, args.big_gate, args.unit)
    except (PostError, OSError) as error:
        print(f"recovery_post: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
