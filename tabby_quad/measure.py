"""Sine fit and envelope measurements for the oscillator benches."""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import minimize_scalar


class MeasureError(ValueError):
    """The record cannot give the figure asked for."""


@dataclass
class Tone:
    amplitude: float      # peak of the fundamental, V
    phase_deg: float      # v = amplitude * cos(w t + phase)
    offset: float         # mean, V
    harmonics: np.ndarray  # peak of harmonics 1..H, V
    residual_rms: float   # what the fit leaves, V

    @property
    def amp_pp(self):
        return 2.0 * self.amplitude

    @property
    def thd_pct(self):
        return 100.0 * np.sqrt(np.sum(self.harmonics[1:] ** 2)) / self.harmonics[0]


@dataclass
class QuadratureFit:
    freq_hz: float
    i: Tone
    q: Tone
    cycles: float

    @property
    def lead_deg(self):
        """Phase of I ahead of Q, in (-180, 180]."""
        return wrap_deg(self.i.phase_deg - self.q.phase_deg)

    @property
    def phase_err_deg(self):
        """Positive when I leads Q by more than 90 degrees."""
        return wrap_deg(self.lead_deg - 90.0)

    @property
    def amp_match_db(self):
        return 20.0 * np.log10(self.i.amplitude / self.q.amplitude)


def wrap_deg(angle):
    wrapped = (angle + 180.0) % 360.0 - 180.0
    return 180.0 if wrapped == -180.0 else wrapped


# RECORD CHECKS

def check_record(t, *signals, min_points=16):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < min_points:
        raise MeasureError(f"record has {t.size} points, fewer than {min_points}")
    arrays = []
    for signal in signals:
        v = np.asarray(signal, dtype=float)
        if v.shape != t.shape:
            raise MeasureError(f"signal has {v.size} points against {t.size} time points")
        arrays.append(v)
    for v in (t, *arrays):
        if not np.all(np.isfinite(v)):
            raise MeasureError("record holds a value that is not a finite number")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    return t, arrays


def rising_crossings(t, v, level=0.0):
    """Times where v rises through level, by linear interpolation."""
    below = v[:-1] < level
    above = v[1:] >= level
    k = np.nonzero(below & above)[0]
    frac = (level - v[k]) / (v[k + 1] - v[k])
    return t[k] + frac * (t[k + 1] - t[k])


def coarse_frequency(t, v):
    centred = v - 0.5 * (np.max(v) + np.min(v))
    edges = rising_crossings(t, centred)
    if edges.size < 3:
        raise MeasureError("record holds fewer than two whole cycles")
    return (edges.size - 1) / (edges[-1] - edges[0])


# SINE FIT

def _design(t, omega, harmonics):
    columns = [np.ones_like(t)]
    for k in range(1, harmonics + 1):
        columns.append(np.cos(k * omega * t))
        columns.append(np.sin(k * omega * t))
    return np.column_stack(columns)


def _trapezoid_weights(t):
    dt = np.diff(t)
    w = np.zeros_like(t)
    w[:-1] += 0.5 * dt
    w[1:] += 0.5 * dt
    return w


def _solve(t, weights, omega, harmonics, signals):
    a = _design(t, omega, harmonics) * weights[:, None]
    coefficients = []
    residual = 0.0
    for v in signals:
        c, *_ = np.linalg.lstsq(a, v * weights, rcond=None)
        r = v * weights - a @ c
        residual += float(r @ r)
        coefficients.append(c)
    return coefficients, residual


def _tone(t, weights, omega, harmonics, c, v):
    a, b = c[1::2], c[2::2]
    peaks = np.hypot(a, b)
    phase = np.degrees(np.arctan2(-b[0], a[0]))
    model = _design(t, omega, harmonics) @ c
    rms = float(np.sqrt(np.sum(weights ** 2 * (v - model) ** 2) / np.sum(weights ** 2)))
    return Tone(float(peaks[0]), float(phase), float(c[0]), peaks, rms)


def fit_quadrature(t, vi, vq, cycles=50, harmonics=7, max_residual=0.05):
    """Least-squares fit of one frequency to I and Q over the last whole cycles.

    Time steps may be uneven (transient output); samples are weighted by
    the time they stand for, so no resampling error enters.
    """
    t, (vi, vq) = check_record(t, vi, vq)
    f0 = coarse_frequency(t, vi)
    start = t[-1] - cycles / f0
    if start < t[0]:
        raise MeasureError(f"record holds {(t[-1] - t[0]) * f0:.1f} cycles, fewer than {cycles}")
    keep = t >= start
    tw, wi, wq = t[keep], vi[keep], vq[keep]
    if tw.size < 8 * cycles:
        raise MeasureError("fewer than 8 points a cycle in the fitted window")
    tw = tw - tw[0]
    weights = np.sqrt(_trapezoid_weights(tw))

    def cost(omega):
        return _solve(tw, weights, omega, harmonics, (wi, wq))[1]

    omega0 = 2 * np.pi * f0
    span = 2.0 / cycles
    best = minimize_scalar(cost, bounds=(omega0 * (1 - span), omega0 * (1 + span)),
                           method="bounded", options={"xatol": omega0 * 1e-10})
    omega = best.x
    (ci, cq), _ = _solve(tw, weights, omega, harmonics, (wi, wq))
    tone_i = _tone(tw, weights, omega, harmonics, ci, wi)
    tone_q = _tone(tw, weights, omega, harmonics, cq, wq)
    for name, tone in (("I", tone_i), ("Q", tone_q)):
        if tone.amplitude <= 0 or tone.residual_rms > max_residual * tone.amplitude:
            raise MeasureError(f"{name} is not a steady sine over the fitted window")
    return QuadratureFit(omega / (2 * np.pi), tone_i, tone_q, cycles)


MIN_TONE_PERIODS = 10


def fit_tones(t, v, freqs, start=None, drift_order=4):
    """Complex amplitude of each tone of freqs in v over t >= start, v = Re(sum a_k exp(j w_k t)).

    All tones are fitted at once with a polynomial for the slow drift, so tones
    closer than a few bins do not leak into each other. A tone with fewer than
    MIN_TONE_PERIODS periods in the window cannot be told from the drift.
    """
    t, (v,) = check_record(t, v)
    freqs = np.asarray(freqs, dtype=float)
    if freqs.ndim != 1 or freqs.size == 0 or np.any(freqs <= 0):
        raise MeasureError("tone frequencies must be positive")
    keep = t >= (t[0] if start is None else start)
    tw, vw = t[keep], v[keep]
    if tw.size < 16:
        raise MeasureError(f"{tw.size} points in the fitted window")
    span = tw[-1] - tw[0]
    if span * freqs.min() < MIN_TONE_PERIODS:
        raise MeasureError(f"the window holds {span * freqs.min():.1f} periods of "
                           f"{freqs.min():.4g} Hz, fewer than {MIN_TONE_PERIODS}")
    if tw.size < 8 * span * freqs.max():
        raise MeasureError("fewer than 8 points a period of the highest tone")
    x = (tw - tw[0]) / span
    columns = [x ** k for k in range(drift_order + 1)]
    for f in freqs:
        columns += [np.cos(2 * np.pi * f * tw), np.sin(2 * np.pi * f * tw)]
    weights = np.sqrt(_trapezoid_weights(tw))
    design = np.column_stack(columns) * weights[:, None]
    c, *_ = np.linalg.lstsq(design, vw * weights, rcond=None)
    tones = c[drift_order + 1:]
    return tones[0::2] - 1j * tones[1::2]


def check_quadrature(fit, limit_deg):
    """Raise unless I leads Q by 90 degrees within limit_deg."""
    if abs(fit.phase_err_deg) > limit_deg:
        raise MeasureError(f"I leads Q by {fit.lead_deg:.3f} degrees, not 90 within {limit_deg}")
    return fit.phase_err_deg


# ENVELOPE

def cycle_envelope(t, v):
    """Peak-to-peak of the fundamental in each cycle between rising crossings of the mid level.

    Each cycle gets its own least-squares sine at the frequency its crossings give, so
    broadband noise on the record does not inflate the envelope as a max - min would.
    """
    t, (v,) = check_record(t, v)
    centred = v - np.median(v)
    edges = rising_crossings(t, centred)
    if edges.size < 3:
        raise MeasureError("record holds fewer than two cycles")
    times, pp = [], []
    for e0, e1 in zip(edges[:-1], edges[1:]):
        keep = (t >= e0) & (t <= e1)
        if keep.sum() < 8:
            continue
        tc = t[keep] - e0
        weights = np.sqrt(_trapezoid_weights(tc))
        omega = 2 * np.pi / (e1 - e0)
        (c,), _ = _solve(tc, weights, omega, 1, (v[keep],))
        times.append(0.5 * (e0 + e1))
        pp.append(2.0 * np.hypot(c[1], c[2]))
    if not pp:
        raise MeasureError("no cycle has enough points")
    return np.array(times), np.array(pp)


def running_mean(x, count):
    """Mean of each run of count neighbours, placed at the run's centre."""
    x = np.asarray(x, dtype=float)
    if count < 1 or x.size < count:
        raise MeasureError(f"{x.size} values for a running mean of {count}")
    kernel = np.ones(count) / count
    return np.convolve(x, kernel, mode="valid")


def settle_time(t, x, final, tolerance=0.05, t0=0.0):
    """First time after t0 from which x stays within tolerance * final of final."""
    t, (x,) = check_record(t, x, min_points=2)
    if final == 0:
        raise MeasureError("settle_time needs a nonzero final value")
    outside = np.abs(x - final) > tolerance * abs(final)
    if outside[-1]:
        raise MeasureError("the record ends outside the settling band")
    if not outside.any():
        return float(t[0] - t0)
    last = np.nonzero(outside)[0][-1]
    return float(t[last + 1] - t0)


def latest(values):
    """Worst (largest) of several settling times."""
    values = [float(v) for v in values]
    if not values:
        raise MeasureError("no value to pick from")
    return max(values)


def decay_ratio(t, x, final, floor=0.0, least=0.0):
    """Second excursion of x about final over the first (0 when x does not cross back).

    Lobes whose peak is below floor are taken as ripple, not excursions. An
    excursion below least counts as none too, the first as well as a later one:
    the cycle that straddles a supply step can read a small lobe of the wrong
    sign ahead of the real excursion, which would otherwise be taken as the first.
    """
    t, (x,) = check_record(t, x, min_points=3)
    e = x - final
    sign = np.sign(e)
    sign[sign == 0] = 1
    bounds = np.nonzero(np.diff(sign))[0] + 1
    lobes = np.split(e, bounds)
    peaks = [np.max(np.abs(lobe)) for lobe in lobes]
    if not any(p > floor for p in peaks):
        raise MeasureError("no excursion above the floor")
    big = [k for k, p in enumerate(peaks) if p > max(floor, least)]
    if not big:
        return 0.0
    first = big[0]
    if peaks[first] == 0:
        raise MeasureError("no excursion")
    following = [peaks[k] for k in range(first + 1, len(peaks), 2) if peaks[k] > max(floor, least)]
    if not following:
        return 0.0
    return float(following[0] / peaks[first])
