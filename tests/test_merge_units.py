import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import merge_units as mu  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def read(name):
    with open(os.path.join(CASES, name)) as text:
        return text.read()


def test_fingers_merge_into_the_schematic_unit():
    netlist, summary = mu.merge(read("merge_schematic.sp"), read("merge_extracted.spice"), "pair_test")
    lines = netlist.splitlines()
    assert "XD1 pad vss vss vss sg13_hv_nmos w=10u l=0.45u ng=2 m=2" in lines
    assert "X5 PAD MID VSS rsil w=2u l=20u" in lines
    assert not any(line.startswith(("X0 ", "X4 ")) for line in lines)
    assert summary["dummies"] == 1
    # C1 hangs on a net no device reaches
    assert summary["kept_ff"] == pytest.approx(1.75)
    assert summary["dropped_ff"] == pytest.approx(0.05)


def test_half_the_width_does_not_merge():
    extracted = read("merge_extracted.spice").replace("X2 PAD VSS VSS VSS sg13_hv_nmos", "* X2")
    extracted = extracted.replace("X3 VSS VSS PAD VSS sg13_hv_nmos", "* X3").replace("+ w=5u l=0.45u\n", "")
    with pytest.raises(mu.NetlistError, match="drawn 10 um, schematic 20 um"):
        mu.merge(read("merge_schematic.sp"), extracted, "pair_test")


def test_twice_the_width_does_not_merge():
    schematic = read("merge_schematic.sp").replace("m=2", "m=1")
    with pytest.raises(mu.NetlistError, match="drawn 20 um, schematic 10 um"):
        mu.merge(schematic, read("merge_extracted.spice"), "pair_test")


def test_a_finger_on_another_gate_does_not_merge():
    extracted = read("merge_extracted.spice").replace("X2 PAD VSS VSS VSS", "X2 PAD PAD VSS VSS")
    with pytest.raises(mu.NetlistError):
        mu.merge(read("merge_schematic.sp"), extracted, "pair_test")


def test_port_order_must_match():
    extracted = read("merge_extracted.spice").replace(".subckt pair_test PAD VSS", ".subckt pair_test VSS PAD")
    with pytest.raises(mu.NetlistError, match="ports"):
        mu.merge(read("merge_schematic.sp"), extracted, "pair_test")


@pytest.mark.parametrize(
    "garbled",
    [
        "",
        "X0 PAD VSS VSS VSS sg13_hv_nmos w=5u l=0.45u\n",
        ".subckt pair_test PAD VSS\nX0 PAD VSS VSS VSS sg13_hv_nmos w=5u l=0.45u\n",
        ".subckt pair_test PAD VSS\nX0 PAD VSS VSS VSS sg13_hv_nmos w=five l=0.45u\n.ends\n",
        ".subckt pair_test PAD VSS\nC0 PAD VSS\n.ends\n",
        ".subckt pair_test PAD VSS\nQ0 PAD VSS VSS npn\n.ends\n",
    ],
)
def test_garbled_extraction_fails(garbled):
    with pytest.raises((mu.NetlistError, KeyError)):
        mu.merge(read("merge_schematic.sp"), garbled, "pair_test")


def test_command_fails_on_a_missing_file(tmp_path):
    code = mu.main([str(tmp_path / "none.spice"), "--schematic", os.path.join(CASES, "merge_schematic.sp"),
                    "--cell", "pair_test", "-o", str(tmp_path / "out.spice")])
    assert code == 1
    assert not (tmp_path / "out.spice").exists()
