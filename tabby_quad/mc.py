"""Statistics of the mismatch and code-end records of make mc.

`python3 -m tabby_quad.mc op-check` is the post of the if_spread deck; `noservo`
and `startup-offset` are the command benches of the ring without servos and of
start-up with planted offsets. `python3 -m tabby_quad.mc report ROOT` reads the
values.csv that each run of make mc left under ROOT and prints doc/mc.md's figures.
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, post, ring, values
from .measure import MeasureError
from .rawfile import read_raw

STEP_LIMIT_PCT = 1.4
TRIM_LIMIT_PCT = 1.0
TARGET_HZ = 1.0e6
OPERATING_POINTS = 3   # codes 0, 16 and 31 of the if_spread deck

# ngspice falls back to a transient operating point once source stepping fails,
# and that can settle a self-biased cell in a wrong state.
OP_SOLVED = re.compile(r"^\s*No\. of Data Rows : 1\s*$", re.M)
SAMPLE = re.compile(r"^(\S+) sample (\d+)$")


# OPERATING POINTS

def check_operating_points(log, expected=OPERATING_POINTS):
    log = Path(log)
    if not log.exists():
        raise MeasureError(f"{log} is missing")
    text = log.read_text(errors="replace")
    if post.OP_FALLBACK.search(text):
        raise MeasureError(f"an operating point of {log} fell back to a transient one")
    solved = len(OP_SOLVED.findall(text))
    if solved != expected:
        raise MeasureError(f"{log} holds {solved} operating points, expected {expected}")
    return solved


# VALUES.CSV

def read_values(path):
    """Rows of a values.csv as {row: {(corner, sample): [values]}}; sample is None for a statistic."""
    rows = {}
    for line in values.read_values(path):
        where = (line["where"] or "").strip()
        sample = SAMPLE.match(where)
        key = (sample.group(1), int(sample.group(2))) if sample else (where, None)
        rows.setdefault(line["row"], {}).setdefault(key, []).append(line["value"])
    return rows


def samples(rows, name, corner="tt", per_sample=1):
    """The values of one row at one corner in sample order, a tuple a sample if per_sample > 1."""
    if name not in rows:
        raise MeasureError(f"row {name} is not in the record")
    found = {sample: values for (where, sample), values in rows[name].items()
             if where == corner and sample is not None}
    if not found:
        raise MeasureError(f"row {name} has no samples at {corner}")
    numbers = sorted(found)
    if numbers != list(range(1, len(numbers) + 1)):
        raise MeasureError(f"row {name} lacks samples at {corner}: has {numbers}")
    for number in numbers:
        if len(found[number]) != per_sample:
            raise MeasureError(f"row {name} has {len(found[number])} values at {corner} sample {number}, "
                               f"expected {per_sample}")
    if per_sample == 1:
        return [found[n][0] for n in numbers]
    return [tuple(found[n]) for n in numbers]


def nominal(rows, name, corner, per_sample=1):
    if name not in rows or (corner, None) not in rows[name]:
        raise MeasureError(f"row {name} has no value at {corner}")
    values = rows[name][(corner, None)]
    if len(values) != per_sample:
        raise MeasureError(f"row {name} has {len(values)} values at {corner}, expected {per_sample}")
    return values[0] if per_sample == 1 else tuple(values)


# STATISTICS

def mean_sigma(samples):
    """Mean and sample standard deviation (n - 1)."""
    found = values.statistics(samples)
    return found["mean"], found["sigma"]


def sigma_pct(values):
    mean, sigma = mean_sigma(values)
    if mean <= 0:
        raise MeasureError(f"mean {mean:g} is not positive")
    return 100.0 * sigma / mean


def paired(first, second):
    if len(first) != len(second):
        raise MeasureError(f"{len(first)} samples against {len(second)}")
    return list(zip(first, second))


def ratio_sigma_pct(first, second):
    """Spread of first/second in % of its mean, sample by sample."""
    ratios = []
    for a, b in paired(first, second):
        if b <= 0:
            raise MeasureError(f"a current of {b:g} cannot divide")
        ratios.append(a / b)
    return sigma_pct(ratios)


def geometric_mean(first, second):
    """The ring frequency tracks the geometric mean of the two stages' I_F."""
    means = []
    for a, b in paired(first, second):
        if a <= 0 or b <= 0:
            raise MeasureError(f"currents {a:g} and {b:g} must be positive")
        means.append(math.sqrt(a * b))
    return means


def steps_over(values, limit=STEP_LIMIT_PCT):
    """The largest code step, its sample number (from 1) and how many exceed the limit."""
    if not values:
        raise MeasureError("no code steps")
    largest = max(range(len(values)), key=lambda k: values[k])
    return values[largest], largest + 1, sum(1 for v in values if v > limit)


# TRIM MARGINS

def fast_margin_pct(freq_code0_hz, limit_pct=TRIM_LIMIT_PCT):
    """How much faster than this part a part may run and still reach +limit at code 0."""
    if freq_code0_hz <= 0:
        raise MeasureError(f"frequency {freq_code0_hz:g} Hz")
    return 100.0 * (TARGET_HZ * (1 + limit_pct / 100) / freq_code0_hz - 1)


def slow_margin_pct(freq_code31_hz, limit_pct=TRIM_LIMIT_PCT):
    """How much slower than this part a part may run and still reach -limit at code 31."""
    if freq_code31_hz <= 0:
        raise MeasureError(f"frequency {freq_code31_hz:g} Hz")
    return 100.0 * (1 - TARGET_HZ * (1 - limit_pct / 100) / freq_code31_hz)


def deviations_pct(values):
    """Each sample against the mean of all, in %."""
    mean = sum(values) / len(values) if values else 0.0
    if mean <= 0:
        raise MeasureError("no positive mean")
    return [100.0 * (v / mean - 1) for v in values]


def share_fast(deviations, margin_pct):
    """Share of samples no faster than the margin allows (frequency taken as I_F)."""
    if not deviations:
        raise MeasureError("no samples")
    return sum(1 for d in deviations if d <= margin_pct) / len(deviations)


def share_slow(deviations, margin_pct):
    if not deviations:
        raise MeasureError("no samples")
    return sum(1 for d in deviations if d >= -margin_pct) / len(deviations)


# RING BENCHES OF MAKE MC

def time_mean(t, v):
    """Mean over time of an unevenly stepped record."""
    if t.size < 2 or t[-1] <= t[0]:
        raise MeasureError("no record to average")
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def noservo_figures(folder, name="osc_noservo"):
    """Settled figures of the ring without servos, with its node pair offsets."""
    folder = Path(folder)
    vectors = read_raw(folder / f"{name}.raw")
    t = post.vector(vectors, "time")
    vi = post.vector(vectors, "v(ip)") - post.vector(vectors, "v(in)")
    vq = post.vector(vectors, "v(qp)") - post.vector(vectors, "v(qn)")
    fit = measure.fit_quadrature(t, vi, vq, cycles=50)
    window = t >= t[-1] - fit.cycles / fit.freq_hz
    ab = post.vector(vectors, "v(xdut.a)") - post.vector(vectors, "v(xdut.b)")
    mn = post.vector(vectors, "v(xdut.m)") - post.vector(vectors, "v(xdut.n)")
    return [
        ("phase_err_deg", fit.phase_err_deg),
        ("amp_i_mvpp", fit.i.amp_pp * 1e3),
        ("amp_q_mvpp", fit.q.amp_pp * 1e3),
        ("amp_match_db", 20 * math.log10(fit.i.amplitude / fit.q.amplitude)),
        ("thd_i_pct", fit.i.thd_pct),
        ("thd_q_pct", fit.q.thd_pct),
        ("freq_mhz", fit.freq_hz * 1e-6),
        ("off_ab_mv", time_mean(t[window], ab[window]) * 1e3),
        ("off_mn_mv", time_mean(t[window], mn[window]) * 1e3),
    ]


RESIDUAL_WINDOW_S = 20e-6   # end of each start-up record


def startup_residuals(folder, window=RESIDUAL_WINDOW_S):
    """Node pair offsets over the last WINDOW of both start-up cases, ramp first."""
    figures = []
    for case in ("ramp", "en"):
        vectors = read_raw(Path(folder) / f"startup_{case}.raw")
        t = post.vector(vectors, "time")
        keep = t >= t[-1] - window
        for first, second in (("a", "b"), ("m", "n")):
            pair = post.vector(vectors, f"v(xdut.{first})") - post.vector(vectors, f"v(xdut.{second})")
            figures.append((f"residual_{first}{second}_mv", time_mean(t[keep], pair[keep]) * 1e3))
    return figures


def ring_bench(folder, name):
    """Run benches/NAME.sp at the seed code and the corner's temperature and supply."""
    code = ring.seed_code(folder)
    temp, vdd = ring.corner()
    ring.simulate(folder, name, ring.bench_deck(name, f"{name}.sp", code, temp, vdd))
    log = Path(folder) / f"{name}.log"
    if name == "osc_noservo":
        figures = noservo_figures(folder, name)
    else:
        figures = post.startup(folder, log=log.name, deck=f"{name}.sp") + startup_residuals(folder)
    return [("code", code)] + ring.deck_figures(log) + figures


# REPORT

def spread_line(label, values, unit, relative=True):
    mean, sigma = mean_sigma(values)
    share = f" ({100 * sigma / mean:.3g} %)" if relative else ""
    return (f"{label}: mean {mean:.4g} {unit}, sigma {sigma:.3g} {unit}{share}, "
            f"{min(values):.4g} to {max(values):.4g}, {len(values)} samples")


def if_spread_report(rows):
    lines = []
    for code in (0, 16, 31):
        for stage in (1, 2):
            lines.append(spread_line(f"I_F stage {stage} code {code}", samples(rows, f"if{stage}_c{code}"), "uA"))
    first, second = samples(rows, "if1_c16"), samples(rows, "if2_c16")
    lines.append(f"if1/if2 at code 16: sigma {ratio_sigma_pct(first, second):.3g} %")
    lines.append(f"geometric mean of if1 and if2 at code 16: sigma {sigma_pct(geometric_mean(first, second)):.3g} %")
    largest, sample, over = steps_over(samples(rows, "trim_step_mc"))
    lines.append(f"largest code step {largest:.4g} % (sample {sample}), {over} of "
                 f"{len(samples(rows, 'trim_step_mc'))} samples above {STEP_LIMIT_PCT} %")
    lines.append(f"code 0 against mid-code: worst {max(samples(rows, 'trim_low_mc')):.4g} %; "
                 f"code 31: worst {min(samples(rows, 'trim_high_mc')):.4g} %")
    return lines


def margins(codes_rows):
    return (fast_margin_pct(nominal(codes_rows, "freq_code0", "fast_hot") * 1e6),
            slow_margin_pct(nominal(codes_rows, "freq_code31", "slow_cold") * 1e6))


def codes_report(codes_rows, if_rows):
    lines = []
    for corner in ("tt", "slow_cold", "fast_hot"):
        low = nominal(codes_rows, "freq_code0", corner)
        high = nominal(codes_rows, "freq_code31", corner)
        lines.append(f"{corner} at 27 C, 3.3 V: code 0 {low:.5f} MHz ({100 * (low - 1):+.2f} %), "
                     f"code 31 {high:.5f} MHz ({100 * (high - 1):+.2f} %)")
    fast, slow = margins(codes_rows)
    deviations = deviations_pct(geometric_mean(samples(if_rows, "if1_c16"), samples(if_rows, "if2_c16")))
    lines.append(f"fast margin (fast_hot, code 0) {fast:.3g} %: {100 * share_fast(deviations, fast):.0f} % "
                 f"of {len(deviations)} I_F samples inside")
    lines.append(f"slow margin (slow_cold, code 31) {slow:.3g} %: {100 * share_slow(deviations, slow):.0f} % "
                 f"of {len(deviations)} I_F samples inside")
    return lines


def osc_report(rows, corner="tt"):
    lines = []
    phase = samples(rows, "phase_err_osc_mc", corner)
    amplitude = samples(rows, "amplitude_osc_mc", corner, per_sample=2)
    thd = samples(rows, "thd_osc_mc", corner, per_sample=2)
    freq = samples(rows, "freq_osc_mc", corner)
    if not len(phase) == len(amplitude) == len(thd) == len(freq):
        raise MeasureError(f"the closed-loop rows at {corner} hold unequal sample counts")
    for k, (p, a, h, f) in enumerate(zip(phase, amplitude, thd, freq), 1):
        lines.append(f"{corner} sample {k}: phase error {p:+.4f} deg, {a[0]:.2f} / {a[1]:.2f} mVpp, "
                     f"THD {h[0]:.3f} / {h[1]:.3f} %, {f:.5f} MHz")
    lines.append(spread_line("phase error", phase, "deg", relative=False))
    lines.append(spread_line("amplitude I", [a[0] for a in amplitude], "mVpp"))
    lines.append(spread_line("amplitude Q", [a[1] for a in amplitude], "mVpp"))
    lines.append(spread_line("THD I", [h[0] for h in thd], "%"))
    lines.append(spread_line("THD Q", [h[1] for h in thd], "%"))
    lines.append(spread_line("frequency", freq, "MHz"))
    return lines


def offsets_report(offset_rows, plant_rows):
    lines = []
    for pair in ("ab", "mn"):
        values = samples(offset_rows, f"offset_{pair}")
        mean, sigma = mean_sigma(values)
        planted = nominal(plant_rows, f"plant_{pair}", "tt")
        lines.append(f"pair {pair} without servos: mean {mean:+.3g} mV, sigma {sigma:.3g} mV, 3 sigma {3 * sigma:.3g} mV; "
                     f"planted {planted:+.4g} mV")
    return lines


def startup_report(rows, name, per_sample=True):
    if per_sample:
        times = samples(rows, name, per_sample=2)
    else:
        times = [nominal(rows, name, "tt", per_sample=2)]
    return [f"{name} sample {k}: ramp {ramp:.1f} us, en {enable:.1f} us" if per_sample
            else f"{name}: ramp {ramp:.1f} us, en {enable:.1f} us"
            for k, (ramp, enable) in enumerate(times, 1)]


def sample_count(folder, corner="tt"):
    """How many samples a run started, from its sample folders."""
    numbers = [int(path.name.rsplit("_", 1)[1]) for path in Path(folder).glob(f"{corner}_sample_*")
               if path.name.rsplit("_", 1)[1].isdigit()]
    if not numbers:
        raise MeasureError(f"{folder} holds no {corner} samples")
    return max(numbers)


NOSERVO_FIGURES = ("phase_err_deg", "amp_match_db", "off_ab_mv", "off_mn_mv", "thd_i_pct", "thd_q_pct")


def noservo_report(folder):
    """Each sample of the ring without servos, from its command log; a failed sample is an error line.

    signoff leaves a row out of values.csv when one of its samples fails, so the
    figures come from the log that each sample's command wrote.
    """
    folder = Path(folder)
    lines, phases = [], []
    for k in range(1, sample_count(folder) + 1):
        log = folder / f"tt_sample_{k}" / "command.log"
        figures = dict(ring.deck_figures(log)) if log.exists() else {}
        if not all(name in figures for name in NOSERVO_FIGURES):
            lines.append(f"error: sample {k} gave no value (see {log})")
            continue
        p, a, ab, mn, thd_i, thd_q = (figures[name] for name in NOSERVO_FIGURES)
        phases.append(p)
        lines.append(f"sample {k}: phase error {p:+.4f} deg, amplitude match {a:+.4f} dB, "
                     f"a-b {ab:+.2f} mV, m-n {mn:+.2f} mV, THD {thd_i:.3f} / {thd_q:.3f} %")
    if len(phases) >= 2:
        lines.append(spread_line("phase error of the samples with a value", phases, "deg", relative=False))
    return lines


def report(root):
    """Every section of the record under ROOT; a missing or unreadable one is an error."""
    root = Path(root)
    values = {}

    def record(name):
        if name not in values:
            values[name] = read_values(root / name / "spec" / "values.csv")
        return values[name]

    sections = [
        ("I_F spread and code step (if_spread)", lambda: if_spread_report(record("if_spread"))),
        ("codes 0 and 31 and trim margins (codes)", lambda: codes_report(record("codes"), record("if_spread"))),
        ("node pair offsets without servos (offset_op, plant_op)",
         lambda: offsets_report(record("offset_op"), record("plant_op"))),
        ("closed loop under mismatch (osc)", lambda: osc_report(record("osc"))),
        ("closed loop under mismatch at the extremes (osc_extremes)",
         lambda: osc_report(record("osc_extremes"), "slow_cold") + osc_report(record("osc_extremes"), "fast_hot")),
        ("start-up with planted offsets (startup_offset)",
         lambda: startup_report(record("startup_offset"), "startup_offset", per_sample=False)),
        ("ring without servos (osc_noservo)",
         lambda: noservo_report(root / "osc_noservo" / "spec" / "osc_noservo")),
        ("start-up under mismatch (startup)", lambda: startup_report(record("startup"), "startup_mc")),
    ]
    lines, errors = [], []
    for title, make in sections:
        lines.append(f"{title}")
        try:
            section = make()
        except MeasureError as error:
            section = [f"error: {error}"]
        lines += [f"  {line}" for line in section]
        if any(line.startswith("error:") for line in section):
            errors.append(title)
    return lines, errors


# ENTRY

def main(argv):
    if len(argv) == 2 and argv[1] == "op-check":
        try:
            solved = check_operating_points(post.run_dir() / "run.log")
        except MeasureError as error:
            print(f"error: if_spread: {error}", file=sys.stderr)
            return 1
        print(f"operating_points = {solved}")
        return 0
    benches = {"noservo": "osc_noservo", "startup-offset": "startup_offset"}
    if len(argv) == 2 and argv[1] in benches:
        try:
            figures = ring_bench(post.run_dir(), benches[argv[1]])
        except MeasureError as error:
            print(f"error: {argv[1]}: {error}", file=sys.stderr)
            return 1
        for name, value in figures:
            print(f"{name} = {value:.6g}")
        return 0
    if len(argv) == 3 and argv[1] == "report":
        lines, errors = report(argv[2])
        print("\n".join(lines))
        if errors:
            print(f"error: {len(errors)} of the records cannot be read", file=sys.stderr)
            return 1
        return 0
    print("usage: python3 -m tabby_quad.mc {op-check,noservo,startup-offset,report ROOT}", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
