import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import current_density as cd  # noqa: E402
import path_resistance as pr  # noqa: E402

# The layers that each drawn cell's discharge path uses. The input pair carries no
# discharge current and writes no figures.
CELL_LAYERS = {
    "pad_primary": ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1",
                    "Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1"],
    "pad_secondary": ["Metal1", "Metal2", "Cont", "Via1"],
    "pad_frame": ["TopMetal2", "Via3", "Via4", "TopVia1", "TopVia2"],
    "clamp": ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2",
              "Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"],
}


def test_metal_budgets_known_answer():
    # Metal1: 5.67e-8 Ohm m at 27 C, 1.25e-7 mean from 105 to 660 C
    assert cd.mean_resistivity("Metal1") == pytest.approx(1.2523e-7, rel=1e-3)
    assert cd.melting_density("Metal1") == pytest.approx(3.789e11, rel=1e-3)
    assert cd.line_budget("Metal1") == pytest.approx(39.79, abs=0.05)
    # Metal2 to Metal5 from their own 103 mOhm and 490 nm
    for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
        assert cd.line_budget(metal) == pytest.approx(48.81, abs=0.05)
    assert cd.line_budget("TopMetal1") == pytest.approx(215.0, abs=0.5)
    assert cd.line_budget("TopMetal2") == pytest.approx(314.5, abs=0.5)


def test_cut_budgets_known_answer():
    # drawn area times Metal1's quarter density of 9.47e10 A/m^2
    assert cd.cut_budget("Cont") == pytest.approx(2.425, abs=0.005)
    assert cd.cut_budget("Via1") == pytest.approx(3.420, abs=0.005)
    assert cd.cut_budget("TopVia2") == pytest.approx(76.73, abs=0.05)


def test_unknown_layer_fails():
    with pytest.raises(KeyError):
        cd.line_budget("Metal9")
    with pytest.raises(KeyError):
        cd.cut_budget("Via9")


def test_conductance_shares():
    shares = cd.conductance_shares(["Metal2", "Metal3"])
    assert shares == {"Metal2": pytest.approx(0.5), "Metal3": pytest.approx(0.5)}
    # TopMetal1 (21 mOhm) takes 103/124 beside Metal5 (103 mOhm)
    shares = cd.conductance_shares(["Metal5", "TopMetal1"])
    assert shares["TopMetal1"] == pytest.approx(103 / 124)
    assert shares["Metal5"] == pytest.approx(21 / 124)


@pytest.mark.parametrize("first, second", [(13.3, 6.65), (6.65, 13.3)])
def test_tally_keeps_the_worst(first, second):
    tally = cd.Tally()
    tally.line("first", "Metal1", first, 0.29)
    tally.line("second", "Metal1", second, 0.29)
    tally.cuts("drain", "Cont", 13.3, 14)
    figures = tally.figures()
    assert figures["metal1_ma_per_um"] == pytest.approx(13.3 / 0.29)
    assert tally.worst["Metal1"][1] == ("first" if first > second else "second")
    assert figures["metal1_budget_ma_per_um"] == pytest.approx(cd.line_budget("Metal1"))
    assert figures["cont_ma_per_cut"] == pytest.approx(0.95)
    assert figures["cont_budget_ma_per_cut"] == pytest.approx(cd.cut_budget("Cont"))


def test_long_cut_counts_as_standard_cuts():
    # a 1.86 by 0.16 um contact bar carries as much as 11.6 square contacts
    tally = cd.Tally()
    tally.cuts("resistor head", "Cont", 3.0, 1, area_um2=1.86 * 0.16)
    assert tally.figures()["cont_ma_per_cut"] == pytest.approx(3.0 / 11.625)


def test_tally_refuses_bad_input():
    tally = cd.Tally()
    with pytest.raises(ValueError):
        tally.line("finger", "Metal1", 13.3, 0)
    with pytest.raises(ValueError):
        tally.line("finger", "Metal1", -1.0, 0.29)
    with pytest.raises(ValueError):
        tally.cuts("drain", "Cont", 13.3, 0)
    with pytest.raises(ValueError):
        tally.cuts("head", "Cont", 3.0, 1, area_um2=0)
    with pytest.raises(KeyError):
        tally.line("finger", "Poly", 1.0, 1.0)


@pytest.mark.parametrize("cell", sorted(CELL_LAYERS))
def test_drawn_current_within_budget(cell):
    """Needs `make layout` first; a missing file fails."""
    figures = pr.read_figures(os.path.join(ROOT, "build", "gds", f"{cell}.current"))
    for layer in CELL_LAYERS[cell]:
        name = f"{layer.lower()}_{cd.unit(layer)}"
        assert name in figures, f"{cell}: no {name}"
        assert 0 < figures[name] <= cd.budget(layer), f"{cell}: {name} = {figures[name]:.3g}"
