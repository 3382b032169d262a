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

The all-pass stage's share is split further by mechanism: its two capacitors, the
Q1/Q2 area ratio and its I_F. Each comes from AC runs of the apf_ac circuit with
that one element moved either side of nominal (a slope and a curvature of ln tau),
times the element's sigma: the kit's for the capacitors and the npn13G2 areas, the
idac samples' for I_F. The apf_ac samples carry the bench's own tail mirror instead
of the product's, so the closure against their f90 spread uses that mirror's spread.
"""

import csv
import json
import os
import re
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

# kit mismatch: cap_cmim scales C by 1 % over sqrt(area in um2), npn13G2 its area by 10 %
CAP_MISMATCH_UM = 0.01
NPN_AREA_SIGMA = 0.10
CAP_STEP = 0.02      # relative area of one capacitor
SPLIT_STEP = 0.05    # relative area of the Q1 side (Nx of each Q1 unit)
IF_STEP = 0.02       # relative reference current of the bench's tail mirror
SPLIT_DEVICES = re.compile(r"xq1[a-z]*$", re.I)
PAIR_DEVICES = re.compile(r"xq2[a-z]*$", re.I)
CLOSURE_TOLERANCE = 0.2  # two sigma of a sigma estimated from 50 samples


@dataclass(frozen=True)
class Stage:
    tau: float           # s, small signal, at code 16
    theta: float         # rad, flat excess phase
    delay: float         # s, excess delay of the all-pass and gain stages
    f: np.ndarray        # Hz, the band of the gain record
    gain_db: np.ndarray  # dB, stage gain over that band
    lead: float = 0.0    # rad Hz, a phase lead falling as 1/f (the offset servo's, at low n)

    def phase(self, f, scale=1.0):
        w = 2 * np.pi * f
        return -2 * np.arctan(w * self.tau * scale) + self.theta - w * self.delay + self.lead / f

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


def fit_excess_lead(f, response):
    """Flat phase, delay and a lead in 1/f of a gain stage, fitted over the band."""
    phase = np.unwrap(np.angle(response))
    phase -= 2 * np.pi * np.round(phase[len(phase) // 2] / (2 * np.pi))
    centre = f[len(f) // 2]
    design = np.column_stack([np.ones_like(f), -f / centre, centre / f])  # scaled, so lstsq keeps every column
    solution, *_ = np.linalg.lstsq(design, phase, rcond=None)
    if np.max(np.abs(phase - design @ solution)) > np.radians(FIT_LIMIT_DEG):
        raise MeasureError("the gain stage's phase is not a flat phase, a delay and a lead in 1/f")
    theta, slope, lead = solution
    return float(theta), float(slope / (2 * np.pi * centre)), float(lead * centre)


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


def fit_stages(folder, reference_hz=REFERENCE_HZ, lead=False):
    """Both stages, and the attenuation (the all-pass stages' mean magnitude at reference_hz).

    With LEAD the gain stage's excess phase also takes a term in 1/f.
    """
    f, blocks = stage_blocks(folder)
    stages, attenuation = [], []
    for allpass, gain in blocks:
        tau, t_apf = fit_allpass(f, allpass)
        theta, t_gain, lead_term = fit_excess_lead(f, gain) if lead else (*fit_excess(f, gain), 0.0)
        stages.append(Stage(tau, theta, t_apf + t_gain, f, 20 * np.log10(np.abs(allpass * gain)), lead_term))
        attenuation.append(float(np.interp(reference_hz, f, np.abs(allpass))))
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
    ring.ol_run(folder, CODE, temp, vdd)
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


def ring_amplitude(folder, temp, vdd, variant=ring.ONE_MHZ):
    """Frequency and ring-node amplitude (Vpp, fundamental) of a closed-loop run at code 16."""
    fit, vectors = ring.closed_loop_run(folder, CODE, temp, vdd, saves=RING_SAVES, variant=variant)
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
        measured.append(dict(post.ol(folder, log="ol.log", deck="ol.sp"))["phase_err_deg"])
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


def mirror_gain_spread(spec):
    """Relative sigma of the mirror's own gain, I_F1 at code 16 over its reference, over the idac samples."""
    outputs = sample_figures(spec, "idac", "if1_code16_ua")
    references = sample_figures(spec, "idac", "ipf_ua")
    if np.any(references <= 0):
        raise MeasureError("idac printed an ipf_ua that is not positive")
    found = values.statistics(outputs / references)
    return found["sigma"] / found["mean"]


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


def mismatch_yield(spec, stages, factor, frequencies, mechanisms):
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
    # I_F: the mirror's own gain and the bias cell's ipf, the idac bench's reference left out
    sigma_mirror = mirror_gain_spread(spec)
    sigma_bias = spread(spec, "bias", "ipf_ua")
    sigma_if = float(np.sqrt(sigma_mirror ** 2 + sigma_bias ** 2))

    # one block at a time, from its own bench's samples; the stages' blocks are independent
    tau = log_sigma(spec, "apf_ac", "f90_mhz")
    gain_phase = phase_sigma(spec, "gain_ac", "phase_full_deg")
    sigma_apf = np.sqrt(2) * abs(sensitivity(stages, factor, [tau, 0, 0, 0, 0, 0]))
    sigma_gain = np.sqrt(2) * abs(sensitivity(stages, factor, [0, gain_phase, 0, 0, 0, 0]))
    sigma_ratio = abs(up - down) / 2
    sigma_blocks = float(np.sqrt(sigma_apf ** 2 + sigma_gain ** 2 + sigma_ratio ** 2))
    split, largest = mechanism_shares(spec, stages, factor, mechanisms, sigma_apf)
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
        "if_mirror_sigma_pct": 100 * sigma_mirror, "if_bias_sigma_pct": 100 * sigma_bias,
        "trim_share": trim_share(frequencies, sigma_if, row_limit("freq_trimmed")),
        **split,
    }
    return figures, largest, phase, match, results


# MECHANISMS OF THE ALL-PASS STAGE

TAU_CONTROL = """.control
save v(inp) v(inn) v(outp) v(outn) i(vif)
op
let if_ua = i(vif) * 1e6
set if_text = "$&if_ua"
ac dec 2000 200k 5meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
let ph = 180 / pi * cph(h)
let f90_hz = -1
meas ac f90_hz when ph=-90
if f90_hz < 0
  echo "apf_tau: no -90 degree crossing"
  quit 1
end
let f90_mhz = f90_hz / 1e6
echo "f90_mhz = $&f90_mhz"
echo "if_ua = $if_text"
.endc"""

SI = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def si_value(text):
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not found:
        raise MeasureError(f"{text} is not a number")
    return float(found.group(1)) * SI.get(found.group(2), 1.0)


def subcircuit_span(text, name):
    """Line indices of a subcircuit's body in a netlist."""
    lines = text.splitlines()
    start = [k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{name}\s", line, re.I)]
    if len(start) != 1:
        raise MeasureError(f"{len(start)} definitions of {name} in the netlist")
    for k in range(start[0] + 1, len(lines)):
        if re.match(r"\.ends\b", lines[k], re.I):
            return lines, range(start[0] + 1, k)
    raise MeasureError(f"{name} has no .ends")


def apf_devices(text, pattern):
    """Instance lines of tq_apf whose name matches PATTERN."""
    lines, span = subcircuit_span(text, "tq_apf")
    return [(k, lines[k]) for k in span if lines[k].split() and pattern.match(lines[k].split()[0])]


def parameter(line, name):
    found = re.search(rf"\b{name}=(\S+)", line, re.I)
    if not found:
        raise MeasureError(f"no {name}= on: {line}")
    return found


def scaled(line, name, factor):
    found = parameter(line, name)
    return line[:found.start(1)] + f"{si_value(found.group(1)) * factor:.8g}" + line[found.end(1):]


def capacitors(text):
    """Names and areas (um2) of the cap_cmim of tq_apf."""
    found = []
    for _, line in apf_devices(text, re.compile(r"x", re.I)):
        words = line.split()
        if len(words) > 3 and words[3].lower() == "cap_cmim":
            area = si_value(parameter(line, "w").group(1)) * si_value(parameter(line, "l").group(1)) * 1e12
            found.append((words[0], area))
    if not found:
        raise MeasureError("tq_apf has no cap_cmim")
    return found


def split_units(text):
    """Number of npn13G2 units on each side of the low-pass pair."""
    q1, q2 = len(apf_devices(text, SPLIT_DEVICES)), len(apf_devices(text, PAIR_DEVICES))
    if q1 == 0 or q1 != q2:
        raise MeasureError(f"the low-pass pair has {q1} and {q2} units a side")
    return q1


def perturb_capacitor(text, name, factor):
    """The netlist with one capacitor's area times FACTOR (its width)."""
    lines, _ = subcircuit_span(text, "tq_apf")
    hits = [k for k, line in apf_devices(text, re.compile(rf"{re.escape(name)}$", re.I))]
    if len(hits) != 1:
        raise MeasureError(f"{len(hits)} instances {name} in tq_apf")
    lines[hits[0]] = scaled(lines[hits[0]], "w", factor)
    return "\n".join(lines) + "\n"


def perturb_split(text, factor):
    """The netlist with every Q1 unit's Nx times FACTOR."""
    lines, _ = subcircuit_span(text, "tq_apf")
    units = apf_devices(text, SPLIT_DEVICES)
    if not units:
        raise MeasureError("tq_apf has no Q1 units")
    for k, line in units:
        lines[k] = scaled(line, "nx", factor)
    return "\n".join(lines) + "\n"


def perturb_tail(deck, factor):
    """The apf_ac deck with its tail mirror's reference times FACTOR."""
    deck, count = re.subn(r"^(bif\s+\S+\s+\S+\s+i=)", rf"\g<1>{factor:.8g}*", deck, flags=re.M | re.I)
    if count != 1:
        raise MeasureError("the apf_ac deck has no single bif line")
    return deck


def response(x_minus, y_minus, x_plus, y_plus):
    """Slope and curvature of y = a x + b x^2 through the origin and one point either side."""
    if not x_minus < 0 < x_plus:
        raise MeasureError(f"the steps {x_minus:g} and {x_plus:g} do not straddle nominal")
    b = (y_plus / x_plus - y_minus / x_minus) / (x_plus - x_minus)
    a = y_plus / x_plus - b * x_plus
    return float(a), float(b)


def response_sigma(a, b, sigma):
    """Sigma of a x + b x^2 for x normal with this sigma."""
    return float(np.sqrt((a * sigma) ** 2 + 2 * (b * sigma ** 2) ** 2))


def largest_share(shares):
    """Name of the largest share."""
    if not shares:
        raise MeasureError("no shares to compare")
    return max(shares, key=lambda name: shares[name])


def tau_run(folder, name, cells, temp, vdd, tail=1.0):
    """ln tau (as -ln f90, to an offset that cancels) and ln I_F of one perturbed run."""
    path = folder / f"cells_{name}.spice"
    path.write_text(cells)
    deck = ring.bench_deck(name, "apf_ac.sp", None, temp, vdd, control=TAU_CONTROL)
    deck, count = re.subn(rf"^(\.param vdd={re.escape(str(vdd))}\n)\.include .*$", rf"\g<1>.include {path}", deck,
                          count=1, flags=re.M)
    if count != 1:
        raise MeasureError("no cells .include in the apf_ac deck")
    if tail != 1.0:
        deck = perturb_tail(deck, tail)
    ring.simulate(folder, name, deck)
    figures = dict(ring.deck_figures(folder / f"{name}.log"))
    for key in ("f90_mhz", "if_ua"):
        if key not in figures:
            raise MeasureError(f"{key} is not in {folder / f'{name}.log'}")
        if not figures[key] > 0:
            raise MeasureError(f"{name} printed {key} = {figures[key]:g}")
    return -np.log(figures["f90_mhz"]), np.log(figures["if_ua"])


def mechanism_runs(folder, temp, vdd):
    """Slope and curvature of ln tau against each element, and the element's kit sigma.

    Returns {mechanism: [(a, b, sigma), ...]} for the capacitors and the Q1/Q2 split;
    I_F has no kit sigma here, so its entry carries None.
    """
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(ring.environment("SIGNOFF_NETLIST")).read_text()
    tau0, if0 = tau_run(folder, "apf_tau", text, temp, vdd)
    found = {"cap": [], "split": [], "if": []}

    for name, area in capacitors(text):
        shifts = [tau_run(folder, f"apf_tau_{name.lower()}_{side}", perturb_capacitor(text, name, 1 + step),
                          temp, vdd)[0] - tau0 for side, step in (("down", -CAP_STEP), ("up", CAP_STEP))]
        a, b = response(np.log(1 - CAP_STEP), shifts[0], np.log(1 + CAP_STEP), shifts[1])
        found["cap"].append((a, b, CAP_MISMATCH_UM / np.sqrt(area)))

    units = split_units(text)
    shifts = [tau_run(folder, f"apf_tau_split_{side}", perturb_split(text, 1 + step), temp, vdd)[0] - tau0
              for side, step in (("down", -SPLIT_STEP), ("up", SPLIT_STEP))]
    a, b = response(np.log(1 - SPLIT_STEP), shifts[0], np.log(1 + SPLIT_STEP), shifts[1])
    found["split"].append((a, b, NPN_AREA_SIGMA * np.sqrt(2.0 / units)))

    runs = [tau_run(folder, f"apf_tau_if_{side}", text, temp, vdd, tail=1 + step)
            for side, step in (("down", -IF_STEP), ("up", IF_STEP))]
    a, b = response(runs[0][1] - if0, runs[0][0] - tau0, runs[1][1] - if0, runs[1][0] - tau0)
    found["if"].append((a, b, None))
    return found


def mechanism_tau_sigma(entries, sigma=None):
    """Sigma of ln tau from independent elements; SIGMA replaces the entries' own."""
    total = 0.0
    for a, b, own in entries:
        value = own if sigma is None else sigma
        if value is None:
            raise MeasureError("an element has no sigma")
        total += response_sigma(a, b, value) ** 2
    return float(np.sqrt(total))


def sample_slope(spec, bench, y_name, x_name):
    """Slope of ln Y against ln X over a bench's mismatch samples."""
    x = np.log(sample_figures(spec, bench, x_name))
    y = np.log(sample_figures(spec, bench, y_name))
    if x.size != y.size or not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise MeasureError(f"{bench} has unequal or unusable {x_name} and {y_name} records")
    if np.std(x) == 0:
        raise MeasureError(f"{x_name} does not spread over the {bench} samples")
    return float(np.polyfit(x, y, 1)[0])


def untailed_sigma(spec, slope):
    """Sigma of ln tau over the apf_ac samples with the bench tail's part (SLOPE ln I_F) taken out."""
    tau = -np.log(sample_figures(spec, "apf_ac", "f90_mhz"))
    tail = np.log(sample_figures(spec, "apf_ac", "if_ua"))
    if tau.size != tail.size or not np.all(np.isfinite(tau)) or not np.all(np.isfinite(tail)):
        raise MeasureError("apf_ac has unequal or unusable f90_mhz and if_ua records")
    return values.statistics(tau - slope * tail)["sigma"]


def mechanism_shares(spec, stages, factor, mechanisms, sigma_apf):
    """Phase-error sigma (deg) of each all-pass mechanism and their closure on the apf_ac samples."""
    def share(tau_sigma):
        return float(np.sqrt(2) * abs(sensitivity(stages, factor, [tau_sigma, 0, 0, 0, 0, 0])))

    # the product's I_F of one stage: half the variance of the two outputs' ratio
    product_if = if_ratio_sigma(spec) / np.sqrt(2)
    bench_if = log_sigma(spec, "apf_ac", "if_ua")
    tau = {"cap": mechanism_tau_sigma(mechanisms["cap"]), "split": mechanism_tau_sigma(mechanisms["split"]),
           "if": mechanism_tau_sigma(mechanisms["if"], product_if),
           "if_bench": mechanism_tau_sigma(mechanisms["if"], bench_if)}
    tau["own"] = untailed_sigma(spec, mechanisms["if"][0][0])
    shares = {name: share(value) for name, value in tau.items()}
    closure = float(np.sqrt(shares["cap"] ** 2 + shares["split"] ** 2 + shares["if_bench"] ** 2))
    figures = {
        "pe_sigma_apf_cap_deg": shares["cap"], "pe_sigma_apf_split_deg": shares["split"],
        "pe_sigma_apf_if_deg": shares["if"], "pe_sigma_apf_if_bench_deg": shares["if_bench"],
        "pe_sigma_apf_mechanisms_deg": closure,
        "pe_sigma_apf_closure": closure / sigma_apf,
        "pe_sigma_apf_rest_deg": float(np.sqrt(max(sigma_apf ** 2 - closure ** 2, 0.0))),
        "pe_sigma_apf_own_deg": shares["own"],
        "apf_cap_tau_sigma_pct": 100 * tau["cap"], "apf_split_tau_sigma_pct": 100 * tau["split"],
        "apf_if_tau_sigma_pct": 100 * tau["if"], "apf_if_bench_tau_sigma_pct": 100 * tau["if_bench"],
        "apf_own_tau_sigma_pct": 100 * tau["own"],
        "apf_cap_slope": sum(a for a, _, _ in mechanisms["cap"]),
        "apf_split_slope": mechanisms["split"][0][0], "apf_split_curvature": mechanisms["split"][0][1],
        "apf_if_slope": mechanisms["if"][0][0],
        "apf_if_slope_samples": -sample_slope(spec, "apf_ac", "f90_mhz", "if_ua"),
    }
    if abs(closure / sigma_apf - 1) > CLOSURE_TOLERANCE:
        print(f"model: the all-pass mechanisms add to {closure / sigma_apf:.3f} times the share of the apf_ac "
              f"samples, outside +/-{100 * CLOSURE_TOLERANCE:g} %", file=sys.stderr)
    largest = largest_share({name: shares[name] for name in ("cap", "split", "if")})
    return figures, largest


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
        results, largest = None, None
        if mismatch:
            mechanisms = mechanism_runs(folder / "apf_tau", temp, vdd)
            extra, largest, phase, match, results = mismatch_yield(mismatch, stages, factor, frequencies, mechanisms)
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
        "apf_largest_mechanism": largest,
        "figures": figures,
    }
    write_records(folder, record, results)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
