"""Reading signoff's values table for the Monte Carlo's corner."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import monte_carlo  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def test_corner_values_reads_one_row(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "bandwidth,typ,15.9,MHz,x\npeaking,typ,0.2,dB,x\nbandwidth,slow,12.98,MHz,x\n")
    assert monte_carlo.corner_values(path, "bandwidth") == {"typ": 15.9, "slow": 12.98}


@pytest.mark.parametrize("body", ["peaking,typ,0.2,dB,x\n", "bandwidth,typ,fast,MHz,x\n", ""])
def test_corner_values_fails_on_missing_or_garbled(tmp_path, body):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + body)
    with pytest.raises(SystemExit):
        monte_carlo.corner_values(path, "bandwidth")


def test_corner_values_fails_without_a_file(tmp_path):
    with pytest.raises(SystemExit):
        monte_carlo.corner_values(tmp_path / "values.csv", "bandwidth")
