"""Known answers of the channel model and the reading of its block runs."""

import importlib.util
import os
import subprocess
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


def test_normal_fit_known_answer():
    rising = [[1.0, 2.0], [3.0, 6.0], [5.0, 10.0]]
    mean, covariance = faiwick.normal_fit(rising)
    assert mean.tolist() == pytest.approx([3.0, 6.0])
    assert covariance.tolist() == [[pytest.approx(4.0), pytest.approx(8.0)], [pytest.approx(8.0), pytest.approx(16.0)]]
    falling = [[1.0, 10.0], [3.0, 6.0], [5.0, 2.0]]
    assert faiwick.normal_fit(falling)[1][0, 1] == pytest.approx(-8.0)


@pytest.mark.parametrize("samples", [[[1.0, 2.0], [3.0, 6.0]], [[1.0, 2.0], [3.0, np.nan], [5.0, 1.0]]])
def test_normal_fit_refuses_too_few_or_nan(samples):
    with pytest.raises(ValueError):
        faiwick.normal_fit(samples)


# a known mean and covariance with cross terms of both signs (correlations 0.5 and -0.67)
KNOWN_MEAN = np.array([1.0, -2.0, 0.5])
KNOWN_COVARIANCE = np.array([[4e-4, 3e-4, 0.0], [3e-4, 9e-4, -2e-4], [0.0, -2e-4, 1e-4]])


def agrees(rows, mean, covariance):
    """Sample mean and covariance within four standard errors of the given ones, for the count of rows."""
    count = len(rows)
    got_mean, got_covariance = np.mean(rows, axis=0), np.cov(rows, rowvar=False)
    variance = np.diag(covariance)
    mean_ok = np.all(np.abs(got_mean - mean) <= 4 * np.sqrt(variance / count))
    error = 4 * np.sqrt((np.outer(variance, variance) + covariance**2) / count)
    return bool(mean_ok and np.all(np.abs(got_covariance - covariance) <= error))


def test_draw_gives_back_its_covariance():
    rows = faiwick.draw(KNOWN_MEAN, KNOWN_COVARIANCE, bench.SAMPLES, seed=1)
    assert rows.shape == (bench.SAMPLES, 3)
    assert agrees(rows, KNOWN_MEAN, KNOWN_COVARIANCE)
    assert np.array_equal(rows, faiwick.draw(KNOWN_MEAN, KNOWN_COVARIANCE, bench.SAMPLES, seed=1))


def test_the_tolerance_catches_a_doubled_or_flipped_covariance():
    flipped = KNOWN_COVARIANCE.copy()
    flipped[0, 1] = flipped[1, 0] = -KNOWN_COVARIANCE[0, 1]
    for wrong in [2 * KNOWN_COVARIANCE, flipped]:
        rows = faiwick.draw(KNOWN_MEAN, wrong, bench.SAMPLES, seed=1)
        assert not agrees(rows, KNOWN_MEAN, KNOWN_COVARIANCE)


def test_draw_refuses_a_covariance_that_is_none():
    with pytest.raises(ValueError):
        faiwick.draw([0.0, 0.0], [[1.0, 0.5], [0.4, 1.0]], 10, seed=1)
    with pytest.raises(ValueError):
        faiwick.draw([0.0, 0.0], [[1.0, 2.0], [2.0, 1.0]], 10, seed=1)


def test_parameter_vector_round_trip():
    ota = faiwick.Ota(a0=920.0, p1=TWO_PI * 81.7e3, p2=TWO_PI * 231e6, z=-TWO_PI * 1.76e9)
    x = faiwick.parameter_vector(ota, 21.7e3, 0.766e-12, 0.5e-3)
    assert x[3] == pytest.approx(np.log(TWO_PI * 1.76e9))
    assert x[6] == 0.5e-3
    channel = faiwick.sample_channel(plain_channel(ideal_ota()), x, zero_sign=-1.0)
    assert channel.ota.z == pytest.approx(ota.z)
    for name in ["a0", "p1", "p2"]:
        assert getattr(channel.ota, name) == pytest.approx(getattr(ota, name))
    assert (channel.rf, channel.cf) == (pytest.approx(21.7e3), pytest.approx(0.766e-12))


def test_monte_carlo_is_repeatable_and_counts_the_offset():
    nominal = plain_channel(ideal_ota(), cf=0.7e-12)
    limits = faiwick.Limits(bw_min_hz=10e6, peaking_max_db=1.0, offset_max_v=30e-3)
    mean = faiwick.parameter_vector(faiwick.Ota(1e9, 1e9, 1e15, 1e20), 20e3, 0.7e-12, 1e-3)
    covariance = np.diag([1e-4, 1e-4, 1e-4, 0.0, 1e-4, 1e-4, 1e-8])
    rows, count = faiwick.monte_carlo(nominal, mean, covariance, 1.0, 0.0, limits, samples=20, seed=3)
    again, _ = faiwick.monte_carlo(nominal, mean, covariance, 1.0, 0.0, limits, samples=20, seed=3)
    assert rows == again and count == 20
    # the feedback pole alone: 20 kOhm and 0.7 pF, 1 % sigma each
    assert np.mean([row[0] for row in rows]) == pytest.approx(1 / (TWO_PI * 20e3 * 0.7e-12), rel=0.01)
    # a leakage of 2 uA through 20 kOhm puts every output 40 mV off
    assert faiwick.monte_carlo(nominal, mean, covariance, 1.0, 2e-6, limits, samples=20, seed=3)[1] == 0
    # an offset sigma of 20 mV puts some outside 30 mV, not all
    wide = covariance.copy()
    wide[6, 6] = 20e-3**2
    count = faiwick.monte_carlo(nominal, mean, wide, 1.0, 0.0, limits, samples=200, seed=3)[1]
    assert 150 < count < 200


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


HEADER = (
    "* corner\n.lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerMOShv.lib mos_ss\n"
    ".lib /kit/cornerRES.lib res_bcs\n.lib /kit/cornerCAP.lib cap_bcs\n.lib /kit/cornerHBT.lib hbt_bcs\n"
    ".lib /kit/cornerDIO.lib dio_ss\n.option seed=1 method=gear\n"
)


def test_header_takes_every_mismatch_section_and_the_seed():
    swapped = bench.with_seed(bench.with_mismatch(HEADER), 7)
    for line in ["cornerMOSlv.lib mos_ss_mismatch", "cornerMOShv.lib mos_ss_mismatch", "cornerRES.lib res_bcs_mismatch",
                 "cornerCAP.lib cap_bcs_mismatch", "cornerHBT.lib hbt_bcs_mismatch", "cornerDIO.lib dio_ss\n"]:
        assert line in swapped
    assert ".option seed=7 method=gear" in swapped


@pytest.mark.parametrize(
    "header",
    [
        HEADER.replace(".lib /kit/cornerCAP.lib cap_bcs\n", ""),  # a library missing
        HEADER + ".lib /kit/cornerRES.lib res_wcs\n",  # twice
        HEADER.replace("mos_ss\n.lib /kit/cornerMOShv", "mos_ss_mismatch\n.lib /kit/cornerMOShv"),  # already on
    ],
)
def test_header_refuses_an_odd_corner(header):
    with pytest.raises(bench.BenchError):
        bench.with_mismatch(header)


def test_open_loop_copy_follows_the_tia():
    text = bench.open_loop_cells()
    assert "Xota REFF GATE_OTA OUT PB VDD VSS ota" in text
    assert ".subckt tia_open SUM GATE VREF OUT PB VDD VSS INJ" in text
    assert "Xtia SUM GATE VREF OUT PB VDD_T VSS_T INJ tia_open" in text
    for line in Path(bench.ROOT / "circuits/tia.sp").read_text().splitlines():
        if line.startswith(("XRF", "XCF", "XRFLT", "XCFLT")):
            assert line in text


# mismatch sample runs, on a stand-in for ngspice

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def fake_run(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(f"#!/bin/sh\nexec {sys.executable} {CASES / 'fake_ngspice.py'} \"$@\"\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    monkeypatch.delenv("FAKE_NGSPICE_FAULT", raising=False)
    run = tmp_path / "run"
    run.mkdir()
    (run / "header.spice").write_text(HEADER)
    return run


def fake_values():
    spec = importlib.util.spec_from_file_location("fake_ngspice", CASES / "fake_ngspice.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.sample_values


def test_mismatch_samples_are_read_and_fitted_one_by_one(fake_run):
    nominal = bench.open_loop(fake_run, fake_run / "header.spice", "cells.spice", "open_loop_nominal")
    samples = bench.mismatch_samples(fake_run, HEADER, "cells.spice", nominal)
    assert len(samples) == bench.MISMATCH_SAMPLES
    known = fake_values()
    for seed in [1, 17, 40]:
        sample, values = samples[seed - 1], known(seed)
        assert sample.ota.a0 == pytest.approx(values["a0"], rel=1e-4)
        assert sample.ota.p2 == pytest.approx(values["p2"], rel=1e-3)
        assert sample.ota.z == pytest.approx(values["z"], rel=1e-2)
        assert sample.v_os == pytest.approx(values["v_os"], rel=1e-6)
        assert sample.rf == pytest.approx(values["rf"], rel=1e-6)
    assert ".option seed=17 " in (fake_run / "header_sample_17.spice").read_text()
    assert "cornerMOSlv.lib mos_ss_mismatch" in (fake_run / "header_sample_17.spice").read_text()


@pytest.mark.parametrize("fault", ["stop", "garbage", "nan", "missing", "off"])
def test_a_failed_or_garbled_sample_stops_the_bench(fake_run, monkeypatch, fault):
    nominal = bench.open_loop(fake_run, fake_run / "header.spice", "cells.spice", "open_loop_nominal")
    monkeypatch.setenv("FAKE_NGSPICE_FAULT", f"{fault}:open_loop_sample_17")
    with pytest.raises(bench.BenchError, match="sample_17"):
        bench.mismatch_samples(fake_run, HEADER, "cells.spice", nominal)


def run_bench(run, fault=""):
    pdk = run.parent / "pdk/ihp-sg13g2/libs.tech/ngspice"
    pdk.mkdir(parents=True)
    (pdk / ".spiceinit").write_text("* kit settings\n")
    environment = dict(
        os.environ, PDK_ROOT=str(run.parent / "pdk"), SIGNOFF_DIR=str(run), SIGNOFF_HEADER=str(run / "header.spice"),
        SIGNOFF_NETLIST="cells.spice", SIGNOFF_TEMP="-40", SIGNOFF_CORNER="slow_1p08V_m40C", FAKE_NGSPICE_FAULT=fault,
    )
    return subprocess.run(
        [sys.executable, str(bench.ROOT / "model/bench.py")], env=environment, capture_output=True, text=True
    )


def test_bench_prints_the_yield(fake_run):
    result = run_bench(fake_run)
    assert result.returncode == 0, result.stderr
    figures = bench.parse_figures(result.stdout, ["mc_pass", "bw_error_pct", "offset_sigma_mv"])
    assert 0 <= figures["mc_pass"] <= bench.SAMPLES
    assert figures["offset_sigma_mv"] == pytest.approx(0.7, rel=0.3)


@pytest.mark.parametrize("fault", ["stop", "missing"])
def test_bench_exits_non_zero_on_a_failed_sample(fake_run, fault):
    result = run_bench(fake_run, f"{fault}:open_loop_sample_23")
    assert result.returncode != 0
    assert "open_loop_sample_23" in result.stderr
    assert "mc_pass" not in result.stdout
