"""Frequency model of the ring, from the blocks' own responses at one corner.

Each stage is an all-pass of time constant tau with a small excess delay, and
a gain stage with its own delay:

    phase(f) = -2 atan(2 pi f tau_w) - 2 pi f (t_apf + t_gain)

The ring runs where the two stages sum to -180 degrees. tau and the delays
are fitted to the all-pass and gain-stage responses measured in the ring at
its operating point; tau_w is tau at the working amplitude, from the
describing function of the Q1/Q2 pair (tanh), whose low-pass pole moves by
1 / N(Y) with N(U) = 1 - U^2 / 4 for a normalised swing U.

`python3 -m tabby_quad.model` (a signoff command bench) prints the model's
frequency at code 16 against one closed-loop run, and the model's trim sweep.
"""

import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

from . import ring
from .measure import MeasureError
from .rawfile import read_raw

N_F = 1.018            # npn13G2 forward emission coefficient (kit model)
K_OVER_Q = 8.617333e-5  # V/K
ATTENUATION = 0.2
AMPLITUDE_PP = 0.100   # ring node pair, differential
CODE = 16

def fit_allpass(f, response):
    """tau and excess delay of a first-order all-pass from its phase."""
    phase = np.unwrap(np.angle(response))
    phase -= 2 * np.pi * np.round(phase[len(phase) // 2] / (2 * np.pi) + 0.25)

    def residual(p):
        tau, delay = p
        return phase - (-2 * np.arctan(2 * np.pi * f * tau) - 2 * np.pi * f * delay)

    guess = 1 / (2 * np.pi * f[len(f) // 2])
    result = least_squares(residual, [guess, 0.0], x_scale=[guess, 1e-9])
    if not result.success or np.max(np.abs(result.fun)) > np.radians(0.5):
        raise MeasureError("the all-pass response does not fit a first-order all-pass")
    return float(result.x[0]), float(result.x[1])


def fit_delay(f, response):
    """Excess delay of a flat stage from its phase."""
    phase = np.unwrap(np.angle(response))
    phase -= 2 * np.pi * np.round(phase[len(phase) // 2] / (2 * np.pi))
    w = 2 * np.pi * f
    delay = -float(np.sum(w * phase) / np.sum(w * w))
    if np.max(np.abs(phase + w * delay)) > np.radians(0.5):
        raise MeasureError("the gain stage's phase is not a plain delay")
    return delay


def amplitude_factor(temp_c, amplitude_pp=AMPLITUDE_PP):
    """tau at the working amplitude over small-signal tau (describing function)."""
    vt = K_OVER_Q * (temp_c + 273.15)
    x = 0.5 * amplitude_pp * ATTENUATION / (2 * N_F * vt)
    y = x / np.sqrt(2)  # low-pass swing at omega0
    return 1.0 / (1.0 - y * y / 4.0)


def ring_frequency(tau, delay):
    def phase(f):
        return -2 * np.arctan(2 * np.pi * f * tau) - 2 * np.pi * f * delay + np.pi / 2

    low, high = 0.2 / (2 * np.pi * tau), 5.0 / (2 * np.pi * tau)
    if phase(low) * phase(high) > 0:
        raise MeasureError("no -90 degree point for this stage")
    return brentq(phase, low, high, xtol=1.0)


def model_frequency(tau, t_apf, t_gain, temp_c, code=CODE):
    scale = (ring.FIXED_UNITS + CODE) / (ring.FIXED_UNITS + code)
    return ring_frequency(tau * scale * amplitude_factor(temp_c), t_apf + t_gain)


def block_responses(folder, temp, vdd):
    """All-pass and gain-stage responses of stage 1, from the ol bench's first sweep."""
    ring.simulate(folder, "model_blocks", ring.bench_deck("model_blocks", "ol.sp", CODE, temp, vdd))
    run = read_raw(folder / "ol_i.raw")
    f = np.real(run["frequency"])
    ring_i = run["v(xdut.a)"] - run["v(xdut.b)"]
    allpass = run["v(xdut.g1)"] - run["v(xdut.f1)"]
    ring_q = run["v(xdut.m)"] - run["v(xdut.n)"]
    return f, allpass / ring_i, ring_q / allpass


def main(argv):
    try:
        folder = Path(ring.environment("SIGNOFF_DIR"))
        temp = float(ring.environment("SIGNOFF_TEMP"))
        vdd = float(ring.environment("SIGNOFF_VDD"))
        f, allpass, gain = block_responses(folder, temp, vdd)
        tau, t_apf = fit_allpass(f, allpass)
        t_gain = fit_delay(f, gain)
        f_model = model_frequency(tau, t_apf, t_gain, temp)
        f_ring = ring.closed_loop_freq(folder, CODE, temp, vdd)
        sweep = {code: model_frequency(tau, t_apf, t_gain, temp, code) for code in ring.CODES}
        best = min(sweep, key=lambda c: abs(sweep[c] - ring.TARGET_HZ))
    except MeasureError as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1
    print(f"tau_ns = {tau * 1e9:.5g}")
    print(f"apf_delay_ns = {t_apf * 1e9:.4g}")
    print(f"gain_delay_ns = {t_gain * 1e9:.4g}")
    print(f"model_mhz = {f_model * 1e-6:.6g}")
    print(f"ring_mhz = {f_ring * 1e-6:.6g}")
    print(f"model_code = {best}")
    print(f"model_code_err_pct = {100 * (sweep[best] / ring.TARGET_HZ - 1):.4g}")
    print(f"freq_err_pct = {100 * (f_model / f_ring - 1):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
