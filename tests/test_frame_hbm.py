import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import frame_hbm as fh  # noqa: E402
import merge_units as mu  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "frame_merged.spice")


def read(path):
    with open(path) as text:
        return text.read()


def schematic():
    return "\n".join(read(os.path.join(ROOT, path)) for path in fh.SCHEMATICS)


class Frame:
    """The rewritten frame: element nets by label, and the path resistors as a graph."""

    def __init__(self, text):
        _, self.ports, body = mu.subcircuit(text, "pad_frame")
        self.nets = {}
        self.edges = []
        for line in body:
            words = line.split()
            if words[0].lower().startswith("rpath_"):
                self.edges.append((words[1], words[2], words[3].strip("{}").removeprefix("r_")))
                assert words[4] == "tc1={tc_" + words[0][6:] + "}"
            else:
                self.nets[words[0]] = [word for word in words[1:] if "=" not in word]

    def path(self, start, goal):
        seen = {start: []}
        frontier = [start]
        while frontier:
            node = frontier.pop()
            for one, two, name in self.edges:
                for here, there in ((one, two), (two, one)):
                    if here == node and there not in seen:
                        seen[there] = seen[node] + [name]
                        frontier.append(there)
        return sorted(seen[goal]) if goal in seen else None


@pytest.fixture
def frame():
    return Frame(fh.rewrite(read(CASE), schematic()))


def test_each_child_stands_behind_its_own_paths(frame):
    d1n = frame.nets["Xprimary_XD1n"]
    d1p = frame.nets["Xprimary_XD1p"]
    big = frame.nets["Xclamp_XBIG"]
    assert frame.path(d1n[0], "pad") == ["feed"]
    assert frame.path(d1p[0], "pad") == ["feed"]
    assert frame.path(d1n[1], "vss") == ["vss_strap", "vss_to_pad"]
    assert frame.path(d1p[1], "vdd") == ["pad_to_vdd", "vdd_strap"]
    assert frame.path(big[0], "vdd") == ["clamp_vdd"]
    assert frame.path(big[2], "vss") == ["clamp_vss"]
    # in PS the D1n drain sits above its own rail by D1p, the clamp and every element on the way
    assert frame.path(d1p[1], big[0]) == ["clamp_vdd", "pad_to_vdd", "vdd_strap"]
    assert frame.path(big[2], d1n[1]) == ["clamp_vss", "vss_strap", "vss_to_pad"]


def test_unlabelled_devices_and_rail_capacitors_follow_their_child(frame):
    big = frame.nets["Xclamp_XBIG"]
    # cap_cmim only lies in the clamp, so Magic's labels still find it
    assert frame.nets["X148"][:2] == [big[0], big[2]]
    assert frame.nets["X1362"][0] == big[0]
    assert frame.nets["C2"] == ["xclamp_bg", big[2], "5f"]
    assert frame.nets["C3"] == [big[0], "xclamp_bg", "2f"]
    # port capacitors stay on the ports
    assert frame.nets["C0"] == ["pad", "vss", "3.6e-13"]
    assert frame.nets["Rfloat0"] == ["net_11_101", "0", "1e15"]


BREAKERS = {
    "device of no child on a port": ("X148 VDD VSS cap_cmim", "X148 VDD VSS sg13_lv_nmos_x"),
    "clamp device on PAD": ("Xclamp_XBIG vdd", "Xclamp_XBIG pad"),
    "a net named like an inner node": ("net_11_101", "path_pad_strap"),
    "extracted resistor on a port": ("Rfloat0 net_11_101 0", "Rfloat0 net_11_101 vdd"),
    "unknown element": ("C1 PAD VDD 1.8e-13", "L1 PAD VDD 1n"),
    "ports in another order": (".subckt pad_frame PAD VDD VSS", ".subckt pad_frame PAD VSS VDD"),
    "no frame": (".subckt pad_frame PAD VDD VSS", ".subckt pad_primary PAD VDD VSS"),
    "short capacitor line": ("C2 xclamp_bg VSS 5f", "C2 xclamp_bg VSS"),
}


@pytest.mark.parametrize("breaker", BREAKERS.values(), ids=BREAKERS.keys())
def test_bad_netlist_fails(breaker):
    text = read(CASE)
    assert breaker[0] in text
    with pytest.raises((fh.FrameError, mu.NetlistError)):
        fh.rewrite(text.replace(*breaker), schematic())


def test_a_child_without_a_view_fails():
    text = schematic().replace("Xclamp VDD VSS clamp", "Xclamp VDD VSS clamp\nXsecond PAD VSS pad_secondary_x")
    with pytest.raises((fh.FrameError, mu.NetlistError)):
        fh.rewrite(read(CASE), text)


def test_command_fails_without_its_run_folder(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "frame_hbm.py")], cwd=tmp_path,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""


def test_command_fails_without_vesd(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.param vdd=1.08\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=CASE)
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "frame_hbm.py")], cwd=tmp_path,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "vesd" in result.stderr
