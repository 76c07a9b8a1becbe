import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import crossings  # noqa: E402

RUN = """ac ss_1p08V_m40C_bcs: bw=1.9e+07, zt_kohm=17.9, bw_mhz=19.4, peaking_db=0.07
row bandwidth, met on the schematic: 19.37 MHz (at least 10) at ss_1p08V_m40C_bcs
row bias_startup, met on the schematic: 1 (at least 0.95, at most 1.05) at ff_1p08V_105C_bcs ramp_us=1; 2 values from 1 to 1
row hbm_hv_ps, missed on the extracted layout: 8.31 V (at most 8) at ss_1p32V_105C_bcs vesd=2000.0
Not a sign-off.
"""


def test_rows_known_answer():
    rows = crossings.parse_rows(RUN)
    assert [row["row"] for row in rows] == ["bandwidth", "bias_startup", "hbm_hv_ps"]
    assert [row["verdict"] for row in rows] == ["met", "met", "missed"]
    assert float(rows[0]["value"]) == pytest.approx(19.37)
    assert rows[0]["unit"] == "MHz"
    assert rows[1]["unit"] is None
    assert rows[2]["corner"] == "ss_1p32V_105C_bcs"
    assert rows[2]["view"] == "extracted layout"


def test_figures_known_answer():
    assert crossings.parse_figures(RUN, "ac")["bw_mhz"] == "19.4"
    assert crossings.parse_figures(RUN, "noise") == {}


@pytest.mark.parametrize(
    "line",
    [
        "row bandwidth met: 19.37 MHz (at least 10) at typ",
        "row bandwidth, met on the schematic: fast MHz (at least 10) at typ",
        "row bandwidth, passed on the schematic: 19.37 MHz (at least 10) at typ",
    ],
)
def test_garbled_row_fails(line):
    with pytest.raises(ValueError):
        crossings.parse_rows(line + "\n")
