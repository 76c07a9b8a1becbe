#!/usr/bin/env python3
"""Largest device and gate voltages of one HBM run, from its netlist listing and raw file."""

import argparse
import os
import re
import sys

import numpy as np

GATE_GRACE_S = 10e-9
LISTING = "expanded.txt"
RAW = "hbm.raw"

# kit MOS models, family in the first group
MOS_MODEL = re.compile(r"sg13g2_(lv|hv)_[np]mos_psp(_rf)?")
MOS_INSTANCE = re.compile(r"nsg13_(lv|hv)_[np]mos")
NUMBERED_LINE = re.compile(r"\s*\d+ : (.*)")
TIME_VALUE = re.compile(r"([0-9]*\.?[0-9]+(?:e[+-]?[0-9]+)?)([fpnum]?)s?")
TIME_SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
GROUND = {"0", "gnd"}
FAMILIES = ("lv", "hv")


class PostError(Exception):
    pass


def read_raw(path):
    """Variable names and the (points, variables) matrix of a binary ngspice raw file."""
    header = {}
    names = []
    with open(path, "rb") as raw:
        if not raw.read(1):
            raise PostError(f"{path} is empty")
        raw.seek(0)

        for line in raw:
            text = line.decode("latin-1").rstrip("\r\n")
            if text == "Binary:":
                break
            if text == "Values:":
                raise PostError(f"{path} is an ASCII raw file; write it in binary")
            if text.startswith(("\t", " ")):
                fields = text.split()
                if len(fields) < 3 or fields[0] != str(len(names)):
                    raise PostError(f"{path}: garbled variable line {text.strip()!r}")
                names.append(fields[1].lower())
                continue
            key, colon, value = text.partition(":")
            if not colon:
                raise PostError(f"{path}: garbled header line {text[:60]!r}")
            header[key.strip()] = value.strip()
        else:
            raise PostError(f"{path} ends inside its header")
        offset = raw.tell()

    if "Title" not in header:
        raise PostError(f"{path} has no Title line, so it is not an ngspice raw file")
    if "complex" in header.get("Flags", "") or "real" not in header.get("Flags", ""):
        raise PostError(f"{path}: flags {header.get('Flags')!r}, expected real data")
    try:
        variables = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise PostError(f"{path}: no readable variable or point count") from None
    if variables != len(names) or variables < 2:
        raise PostError(f"{path}: {len(names)} variables listed, header says {variables}")
    if names[0] != "time":
        raise PostError(f"{path}: first variable is {names[0]!r}, not a transient")
    if points < 1:
        raise PostError(f"{path} holds no points")

    expected = offset + 8 * points * variables
    size = os.path.getsize(path)
    if size < expected:
        raise PostError(f"{path} is truncated: {size} bytes of {expected}")
    if size > expected:
        raise PostError(f"{path} is garbled: {size - expected} bytes past the last point")
    data = np.memmap(path, dtype="<f8", mode="r", offset=offset, shape=(points, variables))
    return names, data


def read_devices(path, families=FAMILIES):
    """Terminals (d, g, s, b) of every sg13_lv and sg13_hv MOS in a flattened listing.

    Each family asked for must be there.
    """
    with open(path, "rb") as listing:
        content = listing.read()
    if not content.strip():
        raise PostError(f"{path} is empty")
    if b"\0" in content:
        raise PostError(f"{path} is garbled: it holds binary data")
    lines = [line for line in content.decode("latin-1").splitlines() if line.strip()]

    devices = {family: [] for family in FAMILIES}
    cards = []
    # Only the title, on the first line, is unnumbered.
    for number, line in enumerate(lines):
        match = NUMBERED_LINE.fullmatch(line.rstrip())
        if match:
            cards.append(match.group(1))
        elif number > 0:
            raise PostError(f"{path} is garbled near {line[:60]!r}")
    if not cards or cards[-1].split()[0].lower() != ".end":
        raise PostError(f"{path} is truncated: no .end card")

    for card in cards:
        tokens = card.split()
        if tokens[0].startswith("."):
            continue
        family = mos_family(tokens)
        if family is None:
            continue
        if len(tokens) < 5:
            raise PostError(f"{path}: MOS card with fewer than four nodes: {card[:80]!r}")
        devices[family].append(tuple(node.lower() for node in tokens[1:5]))

    for family in families:
        if not devices[family]:
            raise PostError(f"{path}: no sg13_{family} MOS device found")
    return devices


def mos_family(tokens):
    """lv or hv for a kit MOS card, else None. Cards cut short fall back on the instance name."""
    if len(tokens) > 5:
        model = MOS_MODEL.fullmatch(tokens[5].rsplit(":", 1)[-1].lower())
        return model.group(1) if model else None
    instance = MOS_INSTANCE.fullmatch(tokens[0].rsplit(".", 1)[-1].lower())
    return instance.group(1) if instance else None


class Voltages:
    """Node voltages over time, ground included."""

    def __init__(self, names, data):
        self.data = data
        self.index = {name: column for column, name in enumerate(names)}
        self.time = np.asarray(data[:, 0])
        if not np.all(np.isfinite(self.time)) or np.any(np.diff(self.time) < 0):
            raise PostError(f"{RAW} is garbled: its time axis is not finite and rising")

    def column(self, node):
        node = node.lower()
        if node in GROUND:
            return None
        for name in (f"v({node})", node):
            if name in self.index:
                return self.index[name]
        raise PostError(f"node {node} is not in {RAW}")

    def matrix(self, nodes):
        """(points, len(nodes)) voltages; ground reads 0."""
        columns = [self.column(node) for node in nodes]
        stored = sorted({column for column in columns if column is not None})
        values = np.zeros((len(self.time), len(stored) + 1))
        values[:, :-1] = self.data[:, stored]
        if not np.all(np.isfinite(values)):
            raise PostError(f"{RAW} holds non-finite voltages")
        position = {column: place for place, column in enumerate(stored)}
        return values[:, [position.get(column, -1) for column in columns]]


def largest_terminal_voltage(voltages, terminals):
    """max over time and devices of max_k v_k - min_k v_k, the widest of the six terminal pairs."""
    nodes = sorted({node for device in terminals for node in device})
    place = {node: k for k, node in enumerate(nodes)}
    v = voltages.matrix(nodes)
    devices = np.unique(np.array([[place[node] for node in device] for device in terminals]), axis=0)

    # chunks keep the (points, devices, 4) block near 64 MB
    chunk = max(1, 2_000_000 // len(v))
    largest = 0.0
    for start in range(0, len(devices), chunk):
        vt = v[:, devices[start:start + chunk]]
        span = vt.max(axis=2) - vt.min(axis=2)
        largest = max(largest, float(span.max()))
    return largest


def largest_gate_voltage(voltages, pairs, zap=0.0):
    """max over pairs of |v(node) - v(reference)| from 10 ns after the zap on, the value then interpolated."""
    t = voltages.time
    grace = zap + GATE_GRACE_S
    if t[-1] < grace:
        raise PostError(f"the run ends at {t[-1]:.3g} s, before {GATE_GRACE_S:.0e} s after the zap pass")
    later = t >= grace
    largest = 0.0
    for node, reference in pairs:
        v = voltages.matrix([node, reference])
        difference = v[:, 0] - v[:, 1]
        at_grace = np.interp(grace, t, difference)
        largest = max(largest, abs(at_grace), float(np.abs(difference[later]).max(initial=0.0)))
    return largest


def gate_pair(text):
    node, colon, reference = text.partition(":")
    if not colon or not node or not reference or ":" in reference:
        raise argparse.ArgumentTypeError(f"{text!r} is not NODE:REFERENCE")
    return node, reference


def time_value(text):
    """Seconds from a SPICE-style time such as 5u, 5us or 5e-6."""
    match = TIME_VALUE.fullmatch(text.strip().lower())
    if not match:
        raise argparse.ArgumentTypeError(f"{text!r} is not a time")
    return float(match.group(1)) * TIME_SCALE[match.group(2)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    which = parser.add_mutually_exclusive_group(required=True)
    which.add_argument("--gate", type=gate_pair, action="append",
                       metavar="NODE:REFERENCE", help="gate node and its local ground; repeatable")
    which.add_argument("--hv-only", action="store_true",
                       help="only the sg13_hv figure, for a run with no gate and no sg13_lv device (the pad frame)")
    parser.add_argument("--zap", type=time_value, default=0.0, metavar="TIME",
                        help="when the tester fires, for a powered run (default 0); the gate's grace runs from here")
    args = parser.parse_args(argv)

    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise PostError("SIGNOFF_DIR is not set")
        families = ("hv",) if args.hv_only else FAMILIES
        devices = read_devices(os.path.join(folder, LISTING), families)
        voltages = Voltages(*read_raw(os.path.join(folder, RAW)))
        figures = {f"{family}_max_v": largest_terminal_voltage(voltages, devices[family]) for family in families}
        if args.gate:
            figures["gate_max_v"] = largest_gate_voltage(voltages, args.gate, args.zap)
    except (PostError, OSError) as error:
        print(f"hbm_post: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
