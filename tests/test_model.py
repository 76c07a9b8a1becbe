"""Known answers of the channel model and the reading of its block runs."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import bench  # noqa: E402
import faiwick  # noqa: E402

TWO_PI = 2 * np.pi
NO_ZERO = np.inf


def ideal_ota():
    return faiwick.Ota(a0=1e9, p1=1e9, p2=1e15, z=NO_ZERO)


def plain_channel(ota, rf=20e3, cf=0.0, c_sum=2e-12):
    return faiwick.Channel(ota=ota, rf=rf, cf=cf, c_sum=c_sum, rs=0.0, c_g=0.0)


# closed loop


def test_ideal_ota_leaves_the_feedback_pole():
    channel = plain_channel(ideal_ota(), rf=20e3, cf=0.7e-12)
    fig = faiwick.figures(channel)
    assert fig.bw_hz == pytest.approx(1 / (TWO_PI * 20e3 * 0.7e-12), rel=2e-3)
    assert fig.zt_ohm == pytest.approx(20e3 / np.hypot(1, TWO_PI * 1e5 * 20e3 * 0.7e-12), rel=1e-6)
    assert fig.peaking_db == 0.0


def test_one_pole_ota_gives_a_butterworth_loop():
    # one-pole OTA, RF into C at SUM, CF = 0: Zt = -RF (1 + A0) / (s^2/(p1 w_rc) + s (1/p1 + 1/w_rc) + 1 + A0)
    # with Q = sqrt((1 + A0) p1 w_rc) / (p1 + w_rc) set to 1/sqrt(2), the -3 dB point is w_n
    rf, c_sum, a0 = 20e3, 2e-12, 1e4
    w_rc = 1 / (rf * c_sum)
    # (1 + A0) p1 w_rc = (p1 + w_rc)^2 / 2, solved for p1 below w_rc
    b = 2 * (1 + a0) * w_rc - 2 * w_rc
    p1 = (b - np.sqrt(b * b - 4 * w_rc**2)) / 2
    w_n = np.sqrt((1 + a0) * p1 * w_rc)
    channel = plain_channel(faiwick.Ota(a0=a0, p1=p1, p2=1e15, z=NO_ZERO), rf=rf, c_sum=c_sum)
    fig = faiwick.figures(channel)
    assert fig.bw_hz == pytest.approx(w_n / TWO_PI, rel=2e-3)
    assert fig.peaking_db < 0.01
    assert fig.gain_error == pytest.approx(1 / (1 + a0), rel=1e-9)
    assert fig.zt_ohm == pytest.approx(rf * a0 / (1 + a0), rel=1e-4)


def test_transimpedance_is_inverting():
    channel = plain_channel(ideal_ota(), cf=0.7e-12)
    assert channel.transimpedance(1j * TWO_PI * 1e3).real < 0


def test_low_phase_margin_peaks():
    # a second pole at the crossing: the loop rings and the model must say so
    ota = faiwick.Ota(a0=1e4, p1=TWO_PI * 1e4, p2=TWO_PI * 30e6, z=NO_ZERO)
    fig = faiwick.figures(plain_channel(ota, cf=0.05e-12))
    assert fig.peaking_db > 3


# noise


def test_noise_of_rf_and_a_flat_en_into_c():
    # CF = 0, RS = 0: i_n^2 = 4kT/RF + e^2 (1/RF^2 + w^2 C^2), integrated in closed form
    rf, c_sum, e = 20e3, 3e-12, 5e-9
    channel = plain_channel(ideal_ota(), rf=rf, c_sum=c_sum)
    f = np.logspace(3, 7, 4001)
    kt4 = 4 * faiwick.BOLTZMANN * 300.15
    f1, f2 = 1e3, 10e6
    exact = (kt4 / rf + e**2 / rf**2) * (f2 - f1) + e**2 * (TWO_PI * c_sum) ** 2 * (f2**3 - f1**3) / 3
    got = faiwick.integrated_noise(channel, f, np.full_like(f, e))
    assert got == pytest.approx(np.sqrt(exact), rel=1e-3)


def test_noise_of_rs_alone():
    # e_n = 0: 4kT RS |Y_a|^2 adds to 4kT/RF; at low frequency Y_a = 1/RF
    rf, rs = 20e3, 1.5e3
    channel = faiwick.Channel(ota=ideal_ota(), rf=rf, cf=0.0, c_sum=0.0, rs=rs, c_g=0.0)
    kt4 = 4 * faiwick.BOLTZMANN * 300.15
    density = channel.input_noise_density([1e3], [0.0])[0]
    assert density**2 == pytest.approx(kt4 / rf + kt4 * rs / rf**2, rel=1e-9)


def test_noise_band_must_be_covered():
    channel = plain_channel(ideal_ota())
    f = np.logspace(4, 7, 100)
    with pytest.raises(ValueError):
        faiwick.integrated_noise(channel, f, np.full_like(f, 5e-9))


# offset


def test_leakage_out_of_sum_raises_the_output():
    assert faiwick.output_offset(1e-3, 2e-6, 20e3) == pytest.approx(41e-3)
    assert faiwick.output_offset(1e-3, -2e-6, 20e3) == pytest.approx(-39e-3)


# OTA fit


@pytest.mark.parametrize("zero_hz", [3e9, -1.5e9])
def test_fit_recovers_a_two_pole_ota(zero_hz):
    ota = faiwick.Ota(a0=800.0, p1=TWO_PI * 120e3, p2=TWO_PI * 190e6, z=TWO_PI * zero_hz)
    f = np.logspace(2, 9, 281)
    fitted, rms = faiwick.fit_ota(f, ota.gain(1j * TWO_PI * f))
    assert rms < 1e-6
    assert fitted.a0 == pytest.approx(800.0, rel=1e-4)
    assert fitted.p1 == pytest.approx(ota.p1, rel=1e-3)
    assert fitted.p2 == pytest.approx(ota.p2, rel=1e-3)
    assert fitted.z == pytest.approx(ota.z, rel=1e-2)


def test_fit_refuses_an_inverted_response():
    ota = faiwick.Ota(a0=800.0, p1=TWO_PI * 120e3, p2=TWO_PI * 190e6, z=NO_ZERO)
    f = np.logspace(2, 9, 281)
    with pytest.raises(ValueError):
        faiwick.fit_ota(f, -ota.gain(1j * TWO_PI * f))


def test_unity_frequency_of_one_pole():
    ota = faiwick.Ota(a0=1000.0, p1=TWO_PI * 1e5, p2=1e15, z=NO_ZERO)
    assert ota.unity_frequency() == pytest.approx(1e8, rel=1e-3)


# bandwidth crossing


def test_last_crossing_takes_the_last_fall():
    f = np.array([1e5, 1e6, 2e6, 3e6, 4e6, 5e6])
    level = np.array([0.0, -4.0, 0.0, -2.0, -4.0, -8.0])
    assert faiwick.last_crossing(f, level, -3.0) == pytest.approx(np.exp(np.log(3e6) + 0.5 * np.log(4 / 3)))


def test_last_crossing_without_a_fall_fails():
    with pytest.raises(ValueError):
        faiwick.last_crossing(np.array([1e5, 1e6]), np.array([0.0, -1.0]))


# worst pick, unequal values in both orders


@pytest.mark.parametrize("values", [{"a": 12.9, "b": 13.5}, {"b": 13.5, "a": 12.9}])
def test_worst_lowest(values):
    assert faiwick.worst(values, "bw") == ("a", 12.9)


@pytest.mark.parametrize("values", [{"a": 0.2, "b": 0.9}, {"b": 0.9, "a": 0.2}])
def test_worst_highest(values):
    assert faiwick.worst(values, "peaking", lowest=False) == ("b", 0.9)


def test_worst_refuses_nan_and_nothing():
    with pytest.raises(ValueError):
        faiwick.worst({"a": float("nan"), "b": 1.0}, "bw")
    with pytest.raises(ValueError):
        faiwick.worst({}, "bw")


# Monte Carlo


def test_monte_carlo_is_repeatable_and_counts_the_offset():
    channel = plain_channel(ideal_ota(), cf=0.7e-12)
    limits = faiwick.Limits(bw_min_hz=10e6, peaking_max_db=1.0, offset_max_v=30e-3)
    quiet = faiwick.Spread(0.01, 0.01, 0.01, v_os_mean=0.0, v_os_sigma=1e-3, i_leak=0.0)
    rows, count = faiwick.monte_carlo(channel, quiet, limits, samples=20, seed=3)
    again, _ = faiwick.monte_carlo(channel, quiet, limits, samples=20, seed=3)
    assert rows == again and count == 20
    # a leakage of 2 uA through 20 kOhm puts every output 40 mV off
    leaky = faiwick.Spread(0.01, 0.01, 0.01, v_os_mean=0.0, v_os_sigma=1e-3, i_leak=2e-6)
    assert faiwick.monte_carlo(channel, leaky, limits, samples=20, seed=3)[1] == 0


# block-run output


def test_parse_figures_reads_each_name():
    text = "noise\nrf = 2.2e4\ncf = 7.6e-13\nNote: done\n"
    assert bench.parse_figures(text, ["rf", "cf"]) == {"rf": 2.2e4, "cf": 7.6e-13}


@pytest.mark.parametrize(
    "text",
    [
        "rf = 2.2e4\n",  # cf missing
        "rf = 2.2e4\ncf = nan\n",  # not a number
        "rf = 2.2e4\ncf = 1e-12\ncf = 2e-12\n",  # twice
        "",
    ],
)
def test_parse_figures_fails_on_missing_or_garbled(text):
    with pytest.raises(bench.BenchError):
        bench.parse_figures(text, ["rf", "cf"])


def test_read_columns(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" 1e3 2.0 1e3 -3.0\n 1e4 4.0 1e4 -5.0\n")
    scale, columns = bench.read_columns(path, 2)
    assert list(scale) == [1e3, 1e4]
    assert columns.tolist() == [[2.0, -3.0], [4.0, -5.0]]


@pytest.mark.parametrize(
    "text",
    [
        " 1e3 2.0 1e3\n 1e4 4.0 1e4 -5.0\n",  # short row
        " 1e3 2.0 1e3 x\n 1e4 4.0 1e4 -5.0\n",  # not a number
        " 1e3 2.0 2e3 -3.0\n 1e4 4.0 1e4 -5.0\n",  # scales differ
        " 1e3 2.0 1e3 -3.0\n",  # one row
    ],
)
def test_read_columns_fails_on_garbled(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.read_columns(path, 2)


def test_read_columns_fails_on_missing(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_columns(tmp_path / "absent.txt", 1)


def test_header_sections_swap_once():
    header = (
        "* corner\n.lib /kit/cornerMOSlv.lib mos_tt\n.lib /kit/cornerMOShv.lib mos_tt\n"
        ".lib /kit/cornerRES.lib res_typ\n.option seed=1 method=gear\n"
    )
    swapped = bench.with_seed(bench.with_sections(header, mos_lv="mos_tt_mismatch", res="res_bcs"), 7)
    assert ".lib /kit/cornerMOSlv.lib mos_tt_mismatch" in swapped
    assert ".lib /kit/cornerMOShv.lib mos_tt\n" in swapped
    assert ".lib /kit/cornerRES.lib res_bcs" in swapped
    assert ".option seed=7 method=gear" in swapped
    with pytest.raises(bench.BenchError):
        bench.with_sections(header, cap="cap_bcs")


def test_open_loop_copy_follows_the_tia():
    text = bench.open_loop_cells()
    assert "Xota REFF GATE_OTA OUT PB VDD VSS ota" in text
    assert ".subckt tia_open SUM GATE VREF OUT PB VDD VSS INJ" in text
    assert "Xtia SUM GATE VREF OUT PB VDD_T VSS_T INJ tia_open" in text
    for line in Path(bench.ROOT / "circuits/tia.sp").read_text().splitlines():
        if line.startswith(("XRF", "XCF", "XRFLT", "XCFLT")):
            assert line in text
