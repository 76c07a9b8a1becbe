"""Small-signal model of the Faiwick channel, with its parameters from block runs at one corner."""

from dataclasses import dataclass, replace

import numpy as np
from scipy.integrate import trapezoid
from scipy.optimize import least_squares

BOLTZMANN = 1.380649e-23
TWO_PI = 2.0 * np.pi


@dataclass(frozen=True)
class Ota:
    """Two-stage OTA: DC gain, two poles and the Miller zero (rad/s)."""

    a0: float
    p1: float
    p2: float
    z: float  # signed: negative for a right half-plane zero; inf for none

    def gain(self, s):
        """A = A0 (1 + s/z) / ((1 + s/p1)(1 + s/p2))."""
        return self.a0 * (1 + s / self.z) / ((1 + s / self.p1) * (1 + s / self.p2))

    def unity_frequency(self):
        """Frequency (Hz) where |A| falls through 1, from the fitted form."""
        f = np.logspace(2, 11, 9001)
        magnitude = np.abs(self.gain(1j * TWO_PI * f))
        below = np.nonzero(magnitude < 1)[0]
        if magnitude[0] <= 1 or below.size == 0:
            raise ValueError("OTA gain does not cross unity between 100 Hz and 100 GHz")
        k = below[0]
        # interpolate in log-log between the two grid points
        x = np.log([f[k - 1], f[k]])
        y = np.log([magnitude[k - 1], magnitude[k]])
        return float(np.exp(x[0] - y[0] * (x[1] - x[0]) / (y[1] - y[0])))


@dataclass(frozen=True)
class Channel:
    ota: Ota
    rf: float  # feedback resistor (Ohm)
    cf: float  # feedback capacitor (F)
    c_sum: float  # photodiode, pad network and wiring at SUM (F)
    rs: float  # secondary series resistor (Ohm)
    c_g: float  # OTA input, secondary pair and wiring at GATE (F)
    temp_c: float = 27.0

    def feedback(self, s):
        """Y_F = 1/RF + s CF."""
        return 1 / self.rf + s * self.cf

    def input_admittance(self, s):
        """Y_a = Y_F + s C_sum."""
        return self.feedback(s) + s * self.c_sum

    def gate_from_current(self, s):
        """H1 = 1 / (Y_a (1 + s RS C_g) + s C_g): GATE voltage for 1 A into SUM with OUT held."""
        y_a = self.input_admittance(s)
        return 1 / (y_a * (1 + s * self.rs * self.c_g) + s * self.c_g)

    def loop_gain(self, s):
        """T = A H1 Y_F."""
        return self.ota.gain(s) * self.gate_from_current(s) * self.feedback(s)

    def transimpedance(self, s):
        """Zt = -(1 / Y_F) T / (1 + T)."""
        t = self.loop_gain(s)
        return -(1 / self.feedback(s)) * t / (1 + t)

    def input_noise_density(self, f, e_n):
        """i_n^2 = 4kT/RF + e_n^2 |Y_a (1 + s RS C_g) + s C_g|^2 + 4kT RS |Y_a|^2, in A/sqrt(Hz)."""
        s = 1j * TWO_PI * np.asarray(f, dtype=float)
        kt4 = 4 * BOLTZMANN * (self.temp_c + 273.15)
        y_a = self.input_admittance(s)
        ota_part = np.asarray(e_n) ** 2 * np.abs(y_a * (1 + s * self.rs * self.c_g) + s * self.c_g) ** 2
        return np.sqrt(kt4 / self.rf + ota_part + kt4 * self.rs * np.abs(y_a) ** 2)


# frequency grid of the transistors' ac deck: 200 points a decade, 100 kHz to 1 GHz
AC_GRID = np.logspace(5, 9, 801)


def last_crossing(f, level_db, threshold_db=-3.0103):
    """Last frequency where level_db falls through threshold_db, interpolated in log f."""
    f = np.asarray(f, dtype=float)
    level_db = np.asarray(level_db, dtype=float)
    if f.shape != level_db.shape or f.size < 2 or not np.all(np.isfinite(level_db)):
        raise ValueError("crossing: grid and levels must be finite and of one length")
    above = level_db >= threshold_db
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if falls.size == 0:
        raise ValueError("crossing: the level never falls through the threshold")
    k = falls[-1]
    x0, x1 = np.log(f[k]), np.log(f[k + 1])
    y0, y1 = level_db[k], level_db[k + 1]
    return float(np.exp(x0 + (threshold_db - y0) * (x1 - x0) / (y1 - y0)))


@dataclass(frozen=True)
class Figures:
    zt_ohm: float  # |Zt| at 100 kHz
    bw_hz: float  # last -3 dB point against 100 kHz
    peaking_db: float  # largest rise above the 100 kHz value, 0 when none
    gain_error: float  # 1 / (1 + T(0)): the fraction of RF lost to finite loop gain


def figures(channel, f=AC_GRID):
    """Closed-loop figures as the transistors' ac deck measures them."""
    s = 1j * TWO_PI * f
    zt = np.abs(channel.transimpedance(s))
    level_db = 20 * np.log10(zt / zt[0])
    t0 = channel.loop_gain(0j).real  # A0, since H1(0) = RF and Y_F(0) = 1/RF
    return Figures(
        zt_ohm=float(zt[0]),
        bw_hz=last_crossing(f, level_db),
        peaking_db=float(max(level_db.max(), 0.0)),
        gain_error=float(1 / (1 + t0)),
    )


def integrated_noise(channel, f, e_n, f_low=1e3, f_high=10e6):
    """RMS photocurrent-referred noise (A) from f_low to f_high, trapezoids in f."""
    f = np.asarray(f, dtype=float)
    e_n = np.asarray(e_n, dtype=float)
    if f.shape != e_n.shape or f[0] > f_low * 1.001 or f[-1] < f_high * 0.999:
        raise ValueError("noise: e_n must cover the integration band on its own grid")
    band = (f >= f_low * 0.999) & (f <= f_high * 1.001)
    density = channel.input_noise_density(f[band], e_n[band])
    return float(np.sqrt(trapezoid(density**2, f[band])))


def output_offset(v_os, i_leak, rf):
    """Output at zero photocurrent minus VREF: OTA offset at unity noise gain plus leakage through RF."""
    return v_os + i_leak * rf


def fit_ota(f, gain):
    """A0, p1, p2 and z fitted to a measured open-loop response (complex, A = -v(out)/v(in)).

    Least squares on the complex logarithm, so magnitude in nepers and phase in
    radians weigh alike at every point of a logarithmic grid, over the band
    where |A| is 0.1 or more. Returns the OTA and the fit's RMS log error there.
    """
    f = np.asarray(f, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if f.shape != gain.shape or f.size < 8 or not np.all(np.isfinite(gain)):
        raise ValueError("fit: the open-loop response must be finite, on its own grid, 8 points or more")
    magnitude = np.abs(gain)
    if magnitude[0] <= 10 or abs(np.angle(gain[0])) > 0.5:
        raise ValueError("fit: the response does not start as a non-inverting gain above 10")
    a0 = magnitude[0]
    k1 = np.nonzero(magnitude < a0 / np.sqrt(2))[0]
    ku = np.nonzero(magnitude < 1)[0]
    if k1.size == 0 or ku.size == 0:
        raise ValueError("fit: the response shows no first pole or no unity crossing")
    p1 = TWO_PI * f[k1[0]]
    fu = f[ku[0]]
    # the loop's own band: down to a gain of 0.1, past which poles beyond p2 take over
    keep = magnitude >= 0.1
    f, gain = f[keep], gain[keep]
    s = 1j * TWO_PI * f
    start = [np.log(a0), np.log(p1), np.log(TWO_PI * 2 * fu), 0.0]

    # x: log A0, log p1, log p2 and w_u / z, which is small and of either sign
    w_u = TWO_PI * fu

    def ota_of(x):
        return Ota(np.exp(x[0]), np.exp(x[1]), np.exp(x[2]), w_u / x[3] if x[3] != 0 else np.inf)

    def residual(x):
        r = np.log(ota_of(x).gain(s) / gain)
        return np.concatenate([r.real, r.imag])

    # the zero may sit on either side, so the fit starts from none and from one each side
    results = []
    for inverse_zero in [0.0, 0.2, -0.2]:
        result = least_squares(residual, start[:3] + [inverse_zero], method="lm", xtol=1e-12, ftol=1e-12)
        if result.success:
            results.append(result)
    if not results:
        raise ValueError("fit: did not converge from any start")
    x = min(results, key=lambda result: result.cost).x
    best = ota_of(x)
    p1, p2 = sorted([best.p1, best.p2])
    ota = Ota(float(best.a0), float(p1), float(p2), float(best.z))
    rms = float(np.sqrt(np.mean(np.abs(np.log(ota.gain(s) / gain)) ** 2)))
    return ota, rms


# one mismatch sample as the Monte Carlo draws it: logarithms of gains, poles and the zero's magnitude
PARAMETERS = ["log_a0", "log_p1", "log_p2", "log_z", "log_rf", "log_cf", "v_os"]


def parameter_vector(ota, rf, cf, v_os):
    return np.array([np.log(ota.a0), np.log(ota.p1), np.log(ota.p2), np.log(abs(ota.z)), np.log(rf), np.log(cf), v_os])


def sample_channel(nominal, x, zero_sign):
    """The nominal channel with the OTA, RF and CF of one parameter vector."""
    ota = Ota(a0=np.exp(x[0]), p1=np.exp(x[1]), p2=np.exp(x[2]), z=zero_sign * np.exp(x[3]))
    return replace(nominal, ota=ota, rf=float(np.exp(x[4])), cf=float(np.exp(x[5])))


def normal_fit(samples):
    """Mean and covariance (n - 1) of the rows of samples, one row a sample."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 2 or samples.shape[0] <= samples.shape[1]:
        raise ValueError("normal fit: needs more samples than parameters, one row a sample")
    if not np.all(np.isfinite(samples)):
        raise ValueError("normal fit: a parameter is not finite")
    return samples.mean(axis=0), np.cov(samples, rowvar=False)


def draw(mean, covariance, count, seed):
    """count rows from the multivariate normal, seeded."""
    covariance = np.asarray(covariance, dtype=float)
    if not np.allclose(covariance, covariance.T) or np.linalg.eigvalsh(covariance).min() < -1e-12 * np.abs(covariance).max():
        raise ValueError("draw: the covariance is not symmetric and positive semi-definite")
    return np.random.default_rng(seed).multivariate_normal(mean, covariance, size=count)


@dataclass(frozen=True)
class Limits:
    bw_min_hz: float
    peaking_max_db: float
    offset_max_v: float


def monte_carlo(nominal, mean, covariance, zero_sign, i_leak, limits, samples=200, seed=1):
    """Draw the mismatch parameters; return one row a sample and the count that passes."""
    rows = []
    for x in draw(mean, covariance, samples, seed):
        channel = sample_channel(nominal, x, zero_sign)
        fig = figures(channel)
        offset = output_offset(x[6], i_leak, channel.rf)
        passed = (
            fig.bw_hz >= limits.bw_min_hz
            and fig.peaking_db <= limits.peaking_max_db
            and abs(offset) <= limits.offset_max_v
        )
        rows.append((fig.bw_hz, fig.peaking_db, offset, fig.zt_ohm, passed))
    count = sum(1 for row in rows if row[-1])
    return rows, count


def worst(values, key, lowest=True):
    """Name and value of the worst entry of {name: value}; lowest or highest is worst."""
    if not values:
        raise ValueError("worst: nothing to choose from")
    for name, value in values.items():
        if not np.isfinite(value):
            raise ValueError(f"worst: {key} of {name} is not a number")
    pick = min if lowest else max
    name = pick(values, key=values.get)
    return name, values[name]
