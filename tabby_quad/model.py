"""Frequency and phase-error model of the ring, from block benches at one corner.

Each stage k is a first-order all-pass of time constant tau_k followed by a gain
stage, with an excess phase that is flat plus a delay over the band:

    phase_k(f) = -2 atan(2 pi f tau_k) + theta_k - 2 pi f t_k

tau = 8 n_F C V_T / I_F, so tau_k at code c is tau_k(16) I_F(16) / I_F(c), with
I_F of every code from the idac bench. At the working amplitude the Q1/Q2 pair
compresses (tanh), and its low-pass pole moves by 1 / N(Y), with N(U) = 1 - U^2 / 4
and U the pair's swing over 2 n_F V_T. The swing is the ring's own amplitude (a
closed-loop run) times the attenuation (the all-pass stage's magnitude), and
n_F V_T comes from the npn_vt bench.

The ring runs where the two stages sum to -180 degrees. Its phase error is half
the difference of the two stages' phases there, and its amplitude match half the
difference of their gains in dB, as in the ol bench.

`python3 -m tabby_quad.model` (a signoff command bench) prints the model's
frequency at code 16 against a closed-loop run at the corner, and the 32-code
sweep at the trim conditions (27 C, 3.3 V) with the code it picks. With
MODEL_MISMATCH naming the spec/ folder of a mismatch run at tt (ol, idac, bias,
apf_ac and gain_ac benches, `make model`), it also draws 500 samples of the stage
parameters and of I_F, prints the phase-error, amplitude-match and trim yields, and
splits the phase-error sigma by block from the block benches' own samples.
"""

import csv
import json
import os
import subprocess
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

from . import post, ring, values
from .measure import MeasureError
from .rawfile import read_raw

K_OVER_Q = 8.617333e-5  # V/K
CODE = 16
SAMPLES = 500
SEED = 1
FIT_LIMIT_DEG = 0.5
REFERENCE_HZ = 1.0e6    # where the mismatch samples' excess phase and gain are read
LIMITS = ring.ROOT / "signoff" / "tabby_quad.limits.toml"
RING_SAVES = ("v(xdut.a)", "v(xdut.b)")


@dataclass(frozen=True)
class Stage:
    tau: float           # s, small signal, at code 16
    theta: float         # rad, flat excess phase
    delay: float         # s, excess delay of the all-pass and gain stages
    f: np.ndarray        # Hz, the band of the gain record
    gain_db: np.ndarray  # dB, stage gain over that band

    def phase(self, f, scale=1.0):
        w = 2 * np.pi * f
        return -2 * np.arctan(w * self.tau * scale) + self.theta - w * self.delay

    def gain(self, f):
        return float(np.interp(f, self.f, self.gain_db))


# FITS

def fit_allpass(f, response):
    """tau and excess delay of a first-order all-pass from its phase."""
    phase = np.unwrap(np.angle(response))
    phase -= 2 * np.pi * np.round(phase[len(phase) // 2] / (2 * np.pi) + 0.25)

    def residual(p):
        tau, delay = p
        return phase - (-2 * np.arctan(2 * np.pi * f * tau) - 2 * np.pi * f * delay)

    guess = 1 / (2 * np.pi * f[len(f) // 2])
    result = least_squares(residual, [guess, 0.0], x_scale=[guess, 1e-9])
    if not result.success or np.max(np.abs(result.fun)) > np.radians(FIT_LIMIT_DEG):
        raise MeasureError("the all-pass response does not fit a first-order all-pass")
    return float(result.x[0]), float(result.x[1])


def fit_excess(f, response):
    """Flat phase and delay of a gain stage, fitted over the band."""
    phase = np.unwrap(np.angle(response))
    phase -= 2 * np.pi * np.round(phase[len(phase) // 2] / (2 * np.pi))
    w = 2 * np.pi * f
    design = np.column_stack([np.ones_like(w), -w])
    (theta, delay), *_ = np.linalg.lstsq(design, phase, rcond=None)
    if np.max(np.abs(phase - design @ [theta, delay])) > np.radians(FIT_LIMIT_DEG):
        raise MeasureError("the gain stage's phase is not a flat phase plus a delay")
    return float(theta), float(delay)


def stage_blocks(folder):
    """All-pass and gain-stage responses of both stages from the ol bench's two sweeps.

    Stage 2's gain stage carries the crossing, so its response is -(a - b) / (g2 - f2).
    """
    folder = Path(folder)
    run_i = read_raw(folder / "ol_i.raw")
    run_q = read_raw(folder / "ol_q.raw")
    f = post.vector(run_i, "frequency")

    def pair(run, p, n):
        for node in (p, n):
            if f"v(xdut.{node})" not in run:
                raise MeasureError(f"v(xdut.{node}) is not in the open-loop raw file")
        return run[f"v(xdut.{p})"] - run[f"v(xdut.{n})"]

    ring_i, ring_q = pair(run_i, "a", "b"), pair(run_q, "m", "n")
    out1, out2 = pair(run_i, "g1", "f1"), pair(run_q, "g2", "f2")
    return f, [
        (out1 / ring_i, pair(run_i, "m", "n") / out1),
        (out2 / ring_q, -pair(run_q, "a", "b") / out2),
    ]


def fit_stages(folder):
    """Both stages, and the attenuation (the all-pass stages' mean magnitude at 1 MHz)."""
    f, blocks = stage_blocks(folder)
    stages, attenuation = [], []
    for allpass, gain in blocks:
        tau, t_apf = fit_allpass(f, allpass)
        theta, t_gain = fit_excess(f, gain)
        stages.append(Stage(tau, theta, t_apf + t_gain, f, 20 * np.log10(np.abs(allpass * gain))))
        attenuation.append(float(np.interp(REFERENCE_HZ, f, np.abs(allpass))))
    return stages, float(np.mean(attenuation))


# RING

def amplitude_factor(amplitude_pp, attenuation, nvt):
    """tau at the working amplitude over small-signal tau (describing function)."""
    x = 0.5 * amplitude_pp * attenuation / (2 * nvt)
    y = x / np.sqrt(2)  # low-pass swing at omega0
    return 1.0 / (1.0 - y * y / 4.0)


def ring_frequency(stages, scale=1.0):
    """Where the two stages sum to -180 degrees."""
    def excess(f):
        return sum(stage.phase(f, scale) for stage in stages) + np.pi

    tau = np.mean([stage.tau for stage in stages]) * scale
    low, high = 0.2 / (2 * np.pi * tau), 5.0 / (2 * np.pi * tau)
    if excess(low) * excess(high) > 0:
        raise MeasureError("the two stages never sum to -180 degrees")
    return brentq(excess, low, high, xtol=1.0)


def quadrature(stages, scale=1.0):
    """Frequency, phase error (deg) and amplitude match (dB) of the ring."""
    freq = ring_frequency(stages, scale)
    phase1, phase2 = (np.degrees(stage.phase(freq, scale)) for stage in stages)
    return freq, 0.5 * (phase2 - phase1), 0.5 * (stages[1].gain(freq) - stages[0].gain(freq))


def sweep(stages, currents, factor):
    """Model frequency at every code, tau scaled by I_F(16) / I_F(code)."""
    return np.array([ring_frequency(stages, factor * currents[CODE] / current) for current in currents])


def pick(frequencies, target=ring.TARGET_HZ):
    """The code nearest the target, its residual (%) and the largest step (% of mid code)."""
    code = int(np.argmin(np.abs(frequencies - target)))
    residual = 100 * (frequencies[code] / target - 1)
    mid = frequencies[len(frequencies) // 2]
    return code, residual, float(100 * np.max(np.abs(np.diff(frequencies))) / mid)


# BLOCK RUNS

def idac_currents(log):
    """I_F of every code, the mean of the two outputs, from the idac bench's log."""
    values = dict(ring.deck_figures(log))
    try:
        return np.array([(values[f"if1_code{c}_ua"] + values[f"if2_code{c}_ua"]) / 2 for c in ring.CODES]) * 1e-6
    except KeyError as error:
        raise MeasureError(f"{error.args[0]} is not in {log}") from error


def block_runs(folder, temp, vdd):
    """The ol, idac and npn_vt benches at this temperature and supply."""
    folder.mkdir(parents=True, exist_ok=True)
    ring.simulate(folder, "ol", ring.bench_deck("ol", "ol.sp", CODE, temp, vdd))
    stages, attenuation = fit_stages(folder)
    ring.simulate(folder, "idac", ring.bench_deck("idac", "idac.sp", None, temp, vdd))
    currents = idac_currents(folder / "idac.log")
    ring.simulate(folder, "npn_vt", ring.bench_deck("npn_vt", "npn_vt.sp", None, temp, vdd))
    nvt = post.log_value(folder / "npn_vt.log", "nvt_mv") * 1e-3
    small = ring_frequency(stages)
    measured = post.f180(*post.stage_responses(folder))[0]
    if abs(small / measured - 1) > 0.002:
        raise MeasureError(f"the fitted stages give {small * 1e-6:.5f} MHz, the ol bench {measured * 1e-6:.5f} MHz")
    return stages, attenuation, currents, nvt


def ring_amplitude(folder, temp, vdd):
    """Frequency and ring-node amplitude (Vpp, fundamental) of a closed-loop run at code 16."""
    fit, vectors = ring.closed_loop_run(folder, CODE, temp, vdd, saves=RING_SAVES)
    t = post.vector(vectors, "time")
    va = post.vector(vectors, "v(xdut.a)") - post.vector(vectors, "v(xdut.b)")
    start = t[-1] - fit.cycles / fit.freq_hz
    return fit.freq_hz, post.fundamental_pp(t, va, fit.freq_hz, start, t[-1])


# MISMATCH

def sample_folders(spec, bench):
    folders = sorted((Path(spec) / bench).glob("tt_sample_*"), key=lambda p: int(p.name.rsplit("_", 1)[1]))
    if len(folders) < 2:
        raise MeasureError(f"fewer than two mismatch samples of {bench} under {spec}")
    return folders


def stage_deviations(spec):
    """Per ol sample: each stage's ln tau, excess phase (rad) and gain (dB) at 1 MHz, less their means.

    Also the phase errors that the ol bench itself gives for the same samples.
    """
    rows, measured = [], []
    for folder in sample_folders(spec, "ol"):
        stages, _ = fit_stages(folder)
        row = []
        for stage in stages:
            row += [np.log(stage.tau), stage.phase(REFERENCE_HZ) + 2 * np.arctan(2 * np.pi * REFERENCE_HZ * stage.tau),
                    stage.gain(REFERENCE_HZ)]
        rows.append(row)
        measured.append(dict(post.ol(folder))["phase_err_deg"])
    rows = np.array(rows)
    return rows - rows.mean(axis=0), np.array(measured)


def perturbed(stages, deviation):
    out = []
    for k, stage in enumerate(stages):
        dtau, dtheta, dgain = deviation[3 * k: 3 * k + 3]
        out.append(replace(stage, tau=stage.tau * np.exp(dtau), theta=stage.theta + dtheta,
                           gain_db=stage.gain_db + dgain))
    return out


def draw(deviations, count=SAMPLES, seed=SEED):
    """COUNT draws of a normal distribution with the deviations' covariance."""
    generator = np.random.default_rng(seed)
    return generator.multivariate_normal(np.zeros(deviations.shape[1]), np.cov(deviations, rowvar=False), count)


def sample_figures(spec, bench, name):
    """One printed figure of every mismatch sample of a bench."""
    return np.array([post.log_value(folder / "run.log", name) for folder in sample_folders(spec, bench)])


def spread(spec, bench, name):
    """Relative sigma of a figure over a bench's mismatch samples."""
    found = values.statistics(sample_figures(spec, bench, name))
    return found["sigma"] / found["mean"]


def log_sigma(spec, bench, name):
    """Sigma of the natural log of a figure over a bench's mismatch samples."""
    figures = sample_figures(spec, bench, name)
    if np.any(figures <= 0):
        raise MeasureError(f"{bench} printed a {name} that is not positive")
    return values.statistics(np.log(figures))["sigma"]


def phase_sigma(spec, bench, name):
    """Sigma in radians of a phase (deg) over a bench's mismatch samples."""
    return float(np.radians(values.statistics(sample_figures(spec, bench, name))["sigma"]))


def sensitivity(stages, factor, deviation):
    """Phase-error change (deg) for one deviation of the stage parameters."""
    return quadrature(perturbed(stages, deviation), factor)[1] - quadrature(stages, factor)[1]


def if_ratio_sigma(spec):
    """Sigma of ln(I_F1 / I_F2) at code 16 over the idac samples."""
    return values.statistics(np.log1p(sample_figures(spec, "idac", "ratio_code16_pct") / 100))["sigma"]


def statistics(samples, limit):
    found = values.statistics(samples)
    return {"samples": found["samples"], "mean": found["mean"], "sigma": found["sigma"],
            "mean_plus_3sigma": found["worst"],
            "share_within": float(np.mean(np.abs(np.asarray(samples, dtype=float)) <= limit))}


def trim_share(frequencies, sigma, limit_pct, count=SAMPLES, seed=SEED):
    """Share of parts that trim within the limit when I_F, and so f, spreads by SIGMA."""
    scale = 1 + np.random.default_rng(seed).normal(0.0, sigma, count)
    best = np.min(np.abs(np.outer(scale, frequencies) / ring.TARGET_HZ - 1), axis=1)
    return float(np.mean(best <= limit_pct / 100))


def row_limit(name):
    """The larger magnitude of a row's bounds in the specification's limits."""
    try:
        rows = tomllib.loads(LIMITS.read_text())["spec"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise MeasureError(f"cannot read the rows of {LIMITS}: {error}") from error
    for row in rows:
        if row.get("name") == name:
            return max(abs(row.get("min", 0.0)), abs(row.get("max", 0.0)))
    raise MeasureError(f"row {name} is not in {LIMITS}")


def mismatch_yield(spec, stages, factor, frequencies):
    """Phase-error, amplitude-match and trim yields from the tt mismatch records."""
    deviations, measured = stage_deviations(spec)
    draws = draw(deviations)
    results = np.array([quadrature(perturbed(stages, d), factor)[1:] for d in draws])
    phase = statistics(results[:, 0], row_limit("phase_err_mc"))
    match = statistics(results[:, 1], row_limit("amp_match_mc"))

    # the I_F ratio alone, as a share of the phase error
    ratio = if_ratio_sigma(spec)
    up = quadrature(perturbed(stages, [-ratio / 2, 0, 0, ratio / 2, 0, 0]), factor)[1]
    down = quadrature(perturbed(stages, [ratio / 2, 0, 0, -ratio / 2, 0, 0]), factor)[1]
    sigma_if = float(np.sqrt(spread(spec, "idac", "if1_code16_ua") ** 2 + spread(spec, "bias", "ipf_ua") ** 2))

    # one block at a time, from its own bench's samples; the stages' blocks are independent
    tau = log_sigma(spec, "apf_ac", "f90_mhz")
    gain_phase = phase_sigma(spec, "gain_ac", "phase_full_deg")
    sigma_apf = np.sqrt(2) * abs(sensitivity(stages, factor, [tau, 0, 0, 0, 0, 0]))
    sigma_gain = np.sqrt(2) * abs(sensitivity(stages, factor, [0, gain_phase, 0, 0, 0, 0]))
    sigma_ratio = abs(up - down) / 2
    sigma_blocks = float(np.sqrt(sigma_apf ** 2 + sigma_gain ** 2 + sigma_ratio ** 2))
    figures = {
        "pe_mean_deg": phase["mean"], "pe_sigma_deg": phase["sigma"],
        "pe_3sigma_deg": phase["mean_plus_3sigma"], "pe_share": phase["share_within"],
        "am_mean_db": match["mean"], "am_sigma_db": match["sigma"],
        "am_3sigma_db": match["mean_plus_3sigma"], "am_share": match["share_within"],
        "pe_sigma_ol_deg": values.statistics(measured)["sigma"],
        "pe_sigma_ratio": phase["sigma"] / values.statistics(measured)["sigma"],
        "pe_sigma_if_ratio_deg": sigma_ratio,
        "pe_sigma_apf_deg": float(sigma_apf), "pe_sigma_gain_deg": float(sigma_gain),
        "pe_sigma_blocks_deg": sigma_blocks,
        "apf_tau_sigma_pct": 100 * tau, "gain_phase_sigma_deg": float(np.degrees(gain_phase)),
        "if_ratio_sigma_pct": 100 * ratio,
        "if_sigma_pct": 100 * sigma_if,
        "trim_share": trim_share(frequencies, sigma_if, row_limit("freq_trimmed")),
    }
    return figures, phase, match, results


# RECORDS

def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ring.ROOT, capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else "unknown"


def write_records(folder, record, results):
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")
    if results is not None:
        with open(folder / "samples.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["phase_err_deg", "amp_match_db"])
            writer.writerows([f"{p:.6g}", f"{a:.6g}"] for p, a in results)


def main(argv):
    try:
        folder = Path(ring.environment("SIGNOFF_DIR"))
        temp, vdd = ring.corner()
        stages, attenuation, currents, nvt = block_runs(folder / "corner", temp, vdd)
        f_ring, amplitude = ring_amplitude(folder, temp, vdd)
        factor = amplitude_factor(amplitude, attenuation, nvt)
        f_model, phase_err, amp_match = quadrature(stages, factor)

        # trim sweep at 27 C and 3.3 V, the ring's amplitude held by its loop
        if (temp, vdd) == (ring.TRIM_TEMP, ring.TRIM_VDD):
            trim_stages, trim_currents, trim_factor = stages, currents, factor
        else:
            trim_stages, trim_attenuation, trim_currents, trim_nvt = block_runs(
                folder / "trim", ring.TRIM_TEMP, ring.TRIM_VDD)
            trim_factor = amplitude_factor(amplitude, trim_attenuation, trim_nvt)
        frequencies = sweep(trim_stages, trim_currents, trim_factor)
        code, residual, step = pick(frequencies)

        mismatch = os.environ.get("MODEL_MISMATCH")
        results = None
        if mismatch:
            extra, phase, match, results = mismatch_yield(mismatch, stages, factor, frequencies)
        else:
            extra, phase, match = {}, None, None
            print("model: no yield, MODEL_MISMATCH is not set (make model sets it)", file=sys.stderr)
    except MeasureError as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1

    figures = {
        "tau1_ns": stages[0].tau * 1e9, "tau2_ns": stages[1].tau * 1e9,
        "delay1_ns": stages[0].delay * 1e9, "delay2_ns": stages[1].delay * 1e9,
        "attenuation": attenuation, "nvt_mv": nvt * 1e3,
        "ring_amp_mvpp": amplitude * 1e3, "amp_factor": factor,
        "model_mhz": f_model * 1e-6, "ring_mhz": f_ring * 1e-6,
        "freq_err_pct": 100 * (f_model / f_ring - 1),
        "phase_err_deg": phase_err, "amp_match_db": amp_match,
        **{f"sweep_code{c}_mhz": value * 1e-6 for c, value in enumerate(frequencies)},
        "trim_code": code, "trim_residual_pct": residual, "largest_step_pct": step,
        **extra,
    }
    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", "unknown"), "source": "model",
        "run": os.environ.get("MODEL_RUN", f"signoff bench model at {temp:g} C, {vdd:g} V"),
        "commit": commit(), "freq_err_pct": figures["freq_err_pct"], "code": code,
        "residual_pct": residual, "largest_step_pct": step,
        "sweep": [[c, float(value)] for c, value in enumerate(frequencies)],
        "phase_err_deg": phase, "amp_match_db": match, "trim_share": extra.get("trim_share"),
        "figures": figures,
    }
    write_records(folder, record, results)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
