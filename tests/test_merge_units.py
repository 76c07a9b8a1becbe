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
    assert "XD1 pad vss vss vss sg13_hv_nmos w=10u l=0.45u ng=2 m=2 pre_layout=1" in lines
    assert "XR1 pad mid vss rsil w=2u l=20u" in lines
    assert not any(line.startswith(("X0 ", "X4 ")) for line in lines)
    assert summary["dummies"] == 1
    # C1 hangs on a net no device reaches
    assert summary["kept_ff"] == pytest.approx(1.75)
    assert summary["dropped_ff"] == pytest.approx(0.05)


def test_pre_layout_flag_on_every_merged_mos():
    netlist, _ = mu.merge(read("merge_schematic.sp"), read("merge_extracted.spice"), "pair_test", pre_layout=0)
    mos = [line for line in netlist.splitlines() if " sg13_hv_" in line]
    assert mos == ["XD1 pad vss vss vss sg13_hv_nmos w=10u l=0.45u ng=2 m=2 pre_layout=0"]
    assert "pre_layout" not in "".join(line for line in netlist.splitlines() if " rsil " in line)


SEGMENTS = """.subckt pair_test PAD VSS
X0 PAD VSS VSS VSS sg13_hv_nmos w=5u l=0.45u
X1 VSS VSS PAD VSS sg13_hv_nmos w=5u l=0.45u
X2 PAD VSS VSS VSS sg13_hv_nmos w=5u l=0.45u
X3 VSS VSS PAD VSS sg13_hv_nmos w=5u l=0.45u
X5 PAD n1 VSS rsil w=2u l=5u
X6 n2 n1 VSS rsil w=2u l=5u
X7 n2 n3 VSS rsil w=2u l=5u
X8 MID n3 VSS rsil w=2u l=5u
C0 n1 VSS 1f
C1 n2 VSS 2f
C2 n3 VSS 4f
C3 MID VSS 8f
.ends
"""


def test_series_segments_merge_and_hand_on_their_capacitors():
    netlist, summary = mu.merge(read("merge_schematic.sp"), SEGMENTS, "pair_test")
    lines = netlist.splitlines()
    assert "XR1 pad mid vss rsil w=2u l=20u" in lines
    assert not any(line.startswith(("X5 ", "X6 ", "X7 ", "X8 ")) for line in lines)
    # n1 lies nearer PAD, n3 nearer MID, n2 halfway
    caps = {}
    for line in lines:
        if line.startswith("C"):
            _, one, two, farads = line.split()
            caps[(one.lower(), two.lower())] = caps.get((one.lower(), two.lower()), 0) + mu.value(farads)
    assert caps[("pad", "vss")] == pytest.approx(2e-15)
    assert caps[("mid", "vss")] == pytest.approx(13e-15)
    assert summary["kept_ff"] == pytest.approx(15.0)
    assert summary["dropped_ff"] == pytest.approx(0.0)


def test_series_segments_of_the_wrong_length_fail():
    short = SEGMENTS.replace("X8 MID n3 VSS rsil w=2u l=5u", "X8 MID n3 VSS rsil w=2u l=2.5u")
    with pytest.raises(mu.NetlistError, match="drawn l 17.5 um in 4 segments"):
        mu.merge(read("merge_schematic.sp"), short, "pair_test")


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


def test_a_frame_flattens_its_children():
    netlist, summary = mu.merge(read("merge_frame_schematic.sp"), read("merge_frame_extracted.spice"), "frame_test")
    lines = netlist.splitlines()
    # D1 of both pairs falls in one terminal class, so both units stand for the eight fingers
    assert "Xleft_XD1 pad vss vss vss sg13_hv_nmos w=10u l=0.45u ng=2 m=2 pre_layout=1" in lines
    assert "Xright_XD1 pad vss vss vss sg13_hv_nmos w=10u l=0.45u ng=2 m=2 pre_layout=1" in lines
    assert "Xleft_XR1 pad xleft_mid vss rsil w=2u l=20u" in lines
    assert "Xright_XR1 pad xright_mid vss rsil w=2u l=20u" in lines
    assert "Xtimer_XRT vdd xtimer_rc vss rppd w=0.5u l=40u" in lines
    assert "Xtimer_XN xtimer_rc xtimer_rc vss vss sg13_hv_nmos w=10u l=0.45u ng=2 pre_layout=1" in lines
    assert not any(line.split()[0] in {f"X{n}" for n in range(14)} for line in lines if line[0] == "X")
    assert summary["kept_ff"] == pytest.approx(7.0)


def test_a_frame_with_too_few_fingers_fails():
    extracted = read("merge_frame_extracted.spice").replace("X7 VSS VSS PAD VSS sg13_hv_nmos w=5u l=0.45u\n", "")
    with pytest.raises(mu.NetlistError, match="drawn 35 um, schematic 40 um"):
        mu.merge(read("merge_frame_schematic.sp"), extracted, "frame_test")


def test_a_child_net_named_otherwise_fails():
    extracted = read("merge_frame_extracted.spice").replace("xtimer_rc", "rc")
    with pytest.raises(mu.NetlistError):
        mu.merge(read("merge_frame_schematic.sp"), extracted, "frame_test")


@pytest.mark.parametrize("change", [
    ("Xtimer VDD VSS timer_test", "Xtimer VDD VSS timer_test m=2"),
    ("Xtimer VDD VSS timer_test", "Xtimer VDD timer_test"),
    ("XN RC RC BOT BOT sg13_hv_nmos w=10u l=0.45u ng=2", "XN RC RC BOT BOT timer_test"),
], ids=["m on our own subcircuit", "too few nets", "a subcircuit inside itself"])
def test_a_bad_hierarchy_fails(change):
    schematic = read("merge_frame_schematic.sp").replace(*change)
    with pytest.raises(mu.NetlistError):
        mu.merge(schematic, read("merge_frame_extracted.spice"), "frame_test")


def test_command_takes_the_children_from_more_files(tmp_path):
    text = read("merge_frame_schematic.sp")
    top, _, children = text.partition(".ends frame_test")
    (tmp_path / "frame.sp").write_text(top + ".ends frame_test\n")
    (tmp_path / "children.sp").write_text(children)
    out = tmp_path / "out.spice"
    arguments = [os.path.join(CASES, "merge_frame_extracted.spice"), "--cell", "frame_test", "-o", str(out),
                 "--schematic", str(tmp_path / "frame.sp")]
    assert mu.main(arguments) == 1
    assert mu.main(arguments + [str(tmp_path / "children.sp")]) == 0
    assert "Xtimer_XRT vdd xtimer_rc vss rppd w=0.5u l=40u" in out.read_text()
