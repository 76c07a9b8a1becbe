"""Every drawn path element stands on every pad of the ESD decks, as ngspice expands them.

The decks run on stand-ins for the kit's devices, with each element set to its own power
of two, so the sum along a path of elements names exactly the elements on it.
"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATHS = ROOT / "circuits" / "discharge_paths.sp"
CELLS = ["pad_primary", "pad_secondary", "clamp", "ota_input_pair", "bias"]

STAND_INS = """\
* kit devices as plain elements, drain to source
.subckt sg13_hv_nmos d g s b w=1u l=1u ng=1
Rchannel d s 1meg
.ends
.subckt sg13_hv_pmos d g s b w=1u l=1u ng=1
Rchannel d s 1meg
.ends
.subckt sg13_lv_nmos d g s b w=1u l=1u ng=1
Rchannel d s 1meg
.ends
.subckt sg13_lv_pmos d g s b w=1u l=1u ng=1
Rchannel d s 1meg
.ends
.subckt rppd a b body w=1u l=1u b=0
Rbody a b 10k
.ends
.subckt rsil a b body w=1u l=1u b=0
Rbody a b 10k
.ends
.subckt rhigh a b body w=1u l=1u b=0
Rbody a b 10k
.ends
.subckt cap_cmim a b w=1u l=1u
Cplate a b 1p
.ends
"""

# elements met from each device terminal to a pin of the deck
D1P_TO_VDD = {"pad_to_vdd", "vdd_strap"}
D1N_TO_VSS = {"vss_to_pad", "vss_strap"}
D1_TO_PAD = {"feed"}
CLAMP_TO_VDD = {"clamp_vdd"}
CLAMP_TO_VSS = {"clamp_vss"}

HBM = {"hbm_ps": ["pad"], "hbm_ns": ["pad"], "hbm_pd": ["pad"], "hbm_nd": ["pad"], "hbm_ptp": ["pad", "pad2"]}


def element_names():
    text = PATHS.read_text()
    names = re.findall(r"^\.param\s+r_(\w+)\s*=", text, re.M)
    assert names, f"no r_ parameters in {PATHS}"
    return names


def stand_in_values(names):
    """A power of two in Ohm for each element, and a coefficient of its own."""
    return {name: (2.0 ** (3 + k), 1e-4 * (k + 1)) for k, name in enumerate(names)}


def expand(tmp_path, deck, values, extra=""):
    """Expanded listing of a deck on stand-ins; the deck's own control block is replaced."""
    text = (ROOT / "benches" / f"{deck}.sp").read_text()
    include = ".include $ROOT/circuits/discharge_paths.sp"
    assert include in text, f"{deck}.sp does not include the path elements"
    text = text.replace(include, ".include paths.sp").replace("$ROOT", str(ROOT))
    text = re.sub(r"^\.control.*?^\.endc\n", "", text, flags=re.M | re.S)
    text = re.sub(r"^\.end\s*\Z", "", text, flags=re.M)
    lines = [".param vesd=2000 vdd=1.2", extra, ".include stand_ins.sp"]
    lines += [f".include {ROOT}/circuits/{cell}.sp" for cell in CELLS]
    lines += [".control", "listing e > expanded.txt", "quit 0", ".endc", ".end"]
    (tmp_path / "deck.sp").write_text(text + "\n".join(lines) + "\n")
    (tmp_path / "stand_ins.sp").write_text(STAND_INS)
    (tmp_path / "paths.sp").write_text("".join(f".param r_{name} = {ohm:g} tc_{name} = {tc:g}\n"
                                               for name, (ohm, tc) in values.items()))
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed, so the decks cannot be expanded"
    result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    listing = (tmp_path / "expanded.txt").read_text()
    assert listing.rstrip().endswith(".end"), "the listing was cut short"
    return listing


class Listing:
    """Path elements and stand-in channels of an expanded deck."""

    def __init__(self, text, values):
        by_ohm = {ohm: name for name, (ohm, _) in values.items()}
        self.values = values
        self.edges = []
        self.channels = {}
        for line in text.splitlines():
            match = re.match(r"\s*\d+ : (r\S*) (\S+) (\S+) +(\S+)(.*)", line)
            if not match:
                continue
            label, one, two, ohm, rest = match.groups()
            if label.endswith(".rchannel"):
                self.channels[label[: -len(".rchannel")]] = (one, two)
                continue
            try:
                name = by_ohm.get(float(ohm))
            except ValueError:
                continue
            if name is None:
                continue
            tc = re.search(r"tc1=\s*(\S+)", rest)
            assert tc and float(tc.group(1)) == pytest.approx(values[name][1]), f"{label} lost tc_{name}"
            self.edges.append((one, two, name))

    def devices(self, suffix):
        return {label: nets for label, nets in self.channels.items() if label.endswith(suffix)}

    def path(self, start, goal):
        """Elements on the one way from start to goal through path elements, or None."""
        seen = {start: []}
        frontier = [start]
        while frontier:
            node = frontier.pop()
            for one, two, name in self.edges:
                for here, there in ((one, two), (two, one)):
                    if here == node and there not in seen:
                        seen[there] = seen[node] + [name]
                        frontier.append(there)
        return seen.get(goal)

    def assert_path(self, start, goal, expected):
        found = self.path(start, goal)
        assert found is not None, f"no path of drawn elements from {start} to {goal}"
        assert sorted(found) == sorted(expected), f"{start} to {goal}: {found}, expected {sorted(expected)}"
        total = sum(self.values[name][0] for name in found)
        assert total == sum(self.values[name][0] for name in expected)


@pytest.fixture(scope="module")
def values():
    return stand_in_values(element_names())


@pytest.mark.parametrize("deck", sorted(HBM))
def test_every_element_on_every_pad(tmp_path, deck, values):
    listing = Listing(expand(tmp_path, deck, values), values)
    pads = HBM[deck]
    d1p = listing.devices(".xprimary.xd1p")
    d1n = listing.devices(".xprimary.xd1n")
    assert len(d1p) == len(d1n) == len(pads), f"{deck}: {len(d1p)} D1p and {len(d1n)} D1n for {len(pads)} pads"

    reached = set()
    for devices, rail, expected in ((d1p, "vdd", D1P_TO_VDD), (d1n, "vss", D1N_TO_VSS)):
        for label, (drain, source) in devices.items():
            pad = [node for node in pads if listing.path(drain, node) is not None]
            assert len(pad) == 1, f"{label}: its drain reaches pads {pad}"
            reached.add(pad[0])
            listing.assert_path(drain, pad[0], D1_TO_PAD)
            listing.assert_path(source, rail, expected)
    assert reached == set(pads)

    (drain, source), = listing.devices(".xclamp.xbig").values()
    listing.assert_path(drain, "vdd", CLAMP_TO_VDD)
    listing.assert_path(source, "vss", CLAMP_TO_VSS)


def test_cell_benches_put_their_own_path_in(tmp_path, values):
    (tmp_path / "d1").mkdir()
    listing = Listing(expand(tmp_path / "d1", "d1_drop", values), values)
    (drain, source), = listing.devices("xdut.xd1p").values()
    listing.assert_path(source, "vdd_p", {"pad_to_vdd"})
    (drain, source), = listing.devices("xdut.xd1n").values()
    listing.assert_path(source, "0", {"vss_to_pad"})

    (tmp_path / "clamp").mkdir()
    listing = Listing(expand(tmp_path / "clamp", "clamp_hold", values), values)
    (drain, source), = listing.devices("xclamp.xbig").values()
    listing.assert_path(drain, "vdd", CLAMP_TO_VDD)
    listing.assert_path(source, "0", CLAMP_TO_VSS)


def test_a_missing_element_stops_the_deck(tmp_path, values):
    fewer = dict(values)
    fewer.pop("vdd_strap")
    with pytest.raises(AssertionError):
        expand(tmp_path, "hbm_ps", fewer)


def test_a_strap_left_out_is_found(tmp_path, values):
    # the second pad's VDD strap shorted out, as if the PTP deck forgot it
    listing = Listing(expand(tmp_path, "hbm_ptp", values), values)
    listing.edges = [edge for edge in listing.edges if not (edge[2] == "vdd_strap" and "vdd_p2" in edge[:2])]
    drain, source = listing.devices("xpad2.xprimary.xd1p")["r.xpad2.xprimary.xd1p"]
    with pytest.raises(AssertionError):
        listing.assert_path(source, "vdd", D1P_TO_VDD)
