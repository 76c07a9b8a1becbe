import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import merge_units as mu  # noqa: E402
import net_capacitance as nc  # noqa: E402

WHOLE = """* frame
.subckt frame PAD VDD VSS
X0 PAD VSS VSS VSS sg13_hv_nmos w=10u l=0.45u
C0 PAD VSS 150f
C1 VDD PAD 0.05p
C2 VDD VSS 1p
C3 PAD PAD 7f
.ends
"""
PART = """* primary
.subckt primary PAD VDD VSS
C0 PAD VSS 20f
C1 PAD VDD 10f
.ends
"""


def test_known_answer():
    # the rails do not count, nor a capacitor with both ends on the net
    assert nc.net_farads(WHOLE, "PAD") == pytest.approx(200e-15)
    assert nc.net_farads(WHOLE, "vdd") == pytest.approx(1.05e-12)


def test_command_prints_what_the_larger_cell_adds(tmp_path, capsys):
    (tmp_path / "whole.spice").write_text(WHOLE)
    (tmp_path / "part.spice").write_text(PART)
    assert nc.main(["PAD", str(tmp_path / "whole.spice"), str(tmp_path / "part.spice")]) == 0
    assert "200.0 fF in whole.spice, 30.0 fF in part.spice, 170.0 fF added" in capsys.readouterr().out


@pytest.mark.parametrize("text", [
    WHOLE.replace("C0 PAD VSS 150f", "C0 PAD VSS"),
    WHOLE.replace("C0 PAD VSS 150f", "C0 PAD VSS lots"),
    WHOLE.replace(".ends\n", ""),
    WHOLE.replace(".subckt frame PAD VDD VSS", ".subckt frame VDD VSS"),
])
def test_bad_input_fails(text):
    with pytest.raises(mu.NetlistError):
        nc.net_farads(text, "PAD")


def test_command_fails_on_a_missing_file(tmp_path):
    (tmp_path / "whole.spice").write_text(WHOLE)
    assert nc.main(["PAD", str(tmp_path / "whole.spice"), str(tmp_path / "none.spice")]) == 1
