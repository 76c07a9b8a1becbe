import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import path_parts as pp  # noqa: E402

def at(part, kelvin):
    return part.ohm * (1 + part.tc1_ppm * 1e-6 * kelvin)


def test_series_weights_by_resistance():
    low, high = pp.Part(1.0, 3400), pp.Part(3.0, 3800)
    total = pp.series(low, high)
    assert total.ohm == pytest.approx(4.0)
    assert total.tc1_ppm == pytest.approx(3700)
    assert pp.series(high, low) == pytest.approx(total)


def test_parallel_weights_by_conductance():
    low, high = pp.Part(1.0, 3400), pp.Part(3.0, 3800)
    total = pp.parallel(low, high)
    assert total.ohm == pytest.approx(0.75)
    assert total.tc1_ppm == pytest.approx(3500)
    assert pp.parallel(high, low) == pytest.approx(total)


def test_coefficients_exact_to_first_order():
    low, high = pp.Part(1.0, 3400), pp.Part(3.0, 3800)
    for combined, warm in ((pp.series(low, high), at(low, 1) + at(high, 1)),
                           (pp.parallel(low, high), 1 / (1 / at(low, 1) + 1 / at(high, 1)))):
        ppm_per_kelvin = (warm / combined.ohm - 1) * 1e6
        assert ppm_per_kelvin == pytest.approx(combined.tc1_ppm, rel=1e-3)


def test_kit_values():
    strap = pp.strap("Metal1", 100, 1)
    assert strap == (pytest.approx(13.5), 3400)
    cuts = pp.cuts("TopVia1", 4)
    assert cuts == (pytest.approx(1.0), 3700)
    # Metal2 and TopMetal1 side by side: TopMetal1 carries 103/124 of the current
    both = pp.layers(["Metal2", "TopMetal1"], 10, 1)
    assert both.ohm == pytest.approx(1 / (1 / 1.03 + 1 / 0.21))
    assert both.tc1_ppm == pytest.approx((3500 * 21 + 3700 * 103) / 124)
    assert pp.scaled(strap, 0.5) == (pytest.approx(6.75), 3400)


def test_bad_parts_fail():
    with pytest.raises(ValueError):
        pp.series()
    with pytest.raises(ValueError):
        pp.parallel(pp.Part(0.0, 3400))
    with pytest.raises(ValueError):
        pp.scaled(pp.Part(1.0, 3400), 0)
    with pytest.raises(KeyError):
        pp.strap("Metal9", 1, 1)
