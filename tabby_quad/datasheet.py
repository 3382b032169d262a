"""Datasheet of tabby-quad, written from the records that signoff and the model left."""

import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from . import measure, noise_split, post
from .measure import MeasureError
from .rawfile import read_raw
from .values import need, read_values, statistics

CORNERS = ("tt", "slow_cold", "fast_hot")
CORNER_TEXT = {
    "tt": "tt, 3.3 V, 27 C",
    "slow_cold": "ss MOS, wcs passives and npn13G2, 3.0 V, -40 C",
    "fast_hot": "ff MOS, bcs passives and npn13G2, 3.6 V, 105 C",
}
MODEL_KEYS = ("corner", "run", "commit", "source", "freq_err_pct", "code", "residual_pct",
              "largest_step_pct", "sweep", "phase_err_deg", "amp_match_db", "trim_share")
STAT_KEYS = ("samples", "mean", "sigma", "mean_plus_3sigma", "share_within")
CODES = 32
MODEL_SAMPLES = 500
OL_SAMPLES = 50

SPECTRUM_CYCLES = 50
SPECTRUM_POINTS = 64  # per cycle, on the uniform grid the transient is interpolated to
HARMONICS = 5
ENVELOPE_CYCLES = post.ENVELOPE_CYCLES
STAT_TOLERANCE = 0.01  # model.json against its own samples, in sigma

# benches that simulate the drawn core as extracted, with the other blocks as schematics
CORE_BENCHES = {"osc", "startup", "agc", "agc_loop", "ol", "noise", "trim", "drift", "servo_ring",
                "startup_ramp", "startup_en"}
MODEL_BENCHES = {"model", "wide_model"}


# RECORDS

def read_table(path):
    """Lines of signoff's table.md as dicts by header."""
    lines = [line.strip() for line in need(path).read_text().splitlines() if line.strip().startswith("|")]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if "Row" not in header or "Status" not in header or "Limit" not in header:
        raise MeasureError(f"{path}: table header lacks Row, Limit or Status")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise MeasureError(f"{path}: line '{line}' has {len(cells)} cells for {len(header)} columns")
        rows.append(dict(zip(header, cells)))
    return rows


def read_specs(path):
    """[[spec]] rows of a configuration, those of its included files first."""
    try:
        data = tomllib.loads(need(path).read_text())
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path}: {error}") from error
    included = data.get("include", [])
    specs = []
    for name in [included] if isinstance(included, str) else included:
        specs += read_specs(Path(path).parent.parent / name if not Path(name).is_absolute() else name)
    specs += data.get("spec", [])
    if not specs:
        raise MeasureError(f"{path} holds no [[spec]] rows")
    return specs


def read_pending(path):
    rows = []
    for line in need(path).read_text().splitlines():
        if not line.strip():
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise MeasureError(f"{path}: row '{key}' has no reason")
        rows.append((key, reason.strip()))
    return rows


def check_statistics(stats, name, path):
    if not isinstance(stats, dict) or set(STAT_KEYS) - set(stats):
        raise MeasureError(f"{path}: {name} must hold {', '.join(STAT_KEYS)}")
    for key in STAT_KEYS:
        if not isinstance(stats[key], (int, float)) or not np.isfinite(stats[key]):
            raise MeasureError(f"{path}: {name}.{key} is not a number")


def json_record(path, keys):
    """A JSON object read from PATH that holds every one of KEYS."""
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: {error}") from error
    if not isinstance(record, dict):
        raise MeasureError(f"{path} is not a JSON object")
    missing = [key for key in keys if key not in record]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return record


def read_model(folder, corner):
    """The model's record of one corner, model.json with its samples.csv."""
    path = need(Path(folder) / corner / "model.json")
    model = json_record(path, MODEL_KEYS)
    if model["corner"] != corner:
        raise MeasureError(f"{path} is for corner {model['corner']}, not {corner}")
    if model["source"] != "model":
        raise MeasureError(f"{path}: source is {model['source']}, not model")
    for key in ("freq_err_pct", "code", "residual_pct", "largest_step_pct", "trim_share"):
        if not isinstance(model[key], (int, float)) or not np.isfinite(model[key]):
            raise MeasureError(f"{path}: {key} is not a number")
    sweep = np.asarray(model["sweep"], dtype=float) if isinstance(model["sweep"], list) else None
    if sweep is None or sweep.shape != (CODES, 2) or not np.all(np.isfinite(sweep)):
        raise MeasureError(f"{path}: sweep must be {CODES} [code, freq_hz] pairs")
    if not np.array_equal(sweep[:, 0], np.arange(CODES)):
        raise MeasureError(f"{path}: sweep codes are not 0 to {CODES - 1} in order")
    model["sweep"] = sweep
    for name in ("phase_err_deg", "amp_match_db"):
        check_statistics(model[name], name, path)
    model["samples_table"] = read_samples(Path(folder) / corner / "samples.csv")
    for column, name in enumerate(("phase_err_deg", "amp_match_db")):
        found = statistics(model["samples_table"][:, column])
        stated = model[name]
        if (abs(found["mean"] - stated["mean"]) > STAT_TOLERANCE * found["sigma"] + 1e-12
                or abs(found["sigma"] - stated["sigma"]) > STAT_TOLERANCE * found["sigma"] + 1e-12
                or int(stated["samples"]) != MODEL_SAMPLES):
            raise MeasureError(f"{path}: {name} does not match samples.csv "
                               f"(mean {found['mean']:.4g}, sigma {found['sigma']:.4g})")
    return model


def read_samples(path):
    lines = need(path).read_text().splitlines()
    if not lines or lines[0].strip() != "phase_err_deg,amp_match_db":
        raise MeasureError(f"{path}: header is not phase_err_deg,amp_match_db")
    values = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        try:
            if len(fields) != 2:
                raise ValueError
            values.append([float(fields[0]), float(fields[1])])
        except ValueError as error:
            raise MeasureError(f"{path}: line {number} '{line}' is not two numbers") from error
    table = np.array(values)
    if table.shape != (MODEL_SAMPLES, 2):
        raise MeasureError(f"{path} holds {len(values)} samples, not {MODEL_SAMPLES}")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return table


def log_figures(path):
    """The 'name = number' lines of a run's log, by name."""
    figures = {}
    for name, text in re.findall(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", need(path).read_text(errors="replace"), re.M):
        try:
            figures.setdefault(name, []).append(float(text))
        except ValueError:
            continue
    return figures


def one_figure(path, name):
    figures = log_figures(path).get(name, [])
    if len(figures) != 1:
        raise MeasureError(f"{path} prints {name} {len(figures)} times, not once")
    return figures[0]


def parse_run_folder(name):
    """tt_temp_-40.0_vdd_3.0_sample_3 gives ('tt', {'temp': -40.0, 'vdd': 3.0}, 3)."""
    corner = next((c for c in sorted(CORNERS, key=len, reverse=True) if name == c or name.startswith(c + "_")), None)
    if corner is None:
        raise MeasureError(f"run folder {name} names no corner")
    words = name[len(corner):].strip("_").split("_") if name != corner else []
    if len(words) % 2:
        raise MeasureError(f"run folder {name} is not corner and key/value pairs")
    params, sample = {}, None
    for key, text in zip(words[::2], words[1::2]):
        try:
            value = float(text)
        except ValueError as error:
            raise MeasureError(f"run folder {name}: {key} value '{text}' is not a number") from error
        if key == "sample":
            sample = int(value)
        else:
            params[key] = value
    return corner, params, sample


def runs(spec, bench):
    """(corner, params, sample, folder) of each run of BENCH under spec/."""
    folder = Path(spec) / bench
    if not folder.is_dir():
        raise MeasureError(f"{folder} is missing: no run of {bench} in the records")
    found = [(*parse_run_folder(path.name), path) for path in sorted(folder.iterdir()) if path.is_dir()]
    if not found:
        raise MeasureError(f"{folder} holds no run")
    return found


def nominal_run(spec, bench, corner):
    matches = [path for c, params, sample, path in runs(spec, bench) if c == corner and sample is None]
    if len(matches) != 1:
        raise MeasureError(f"{len(matches)} nominal runs of {bench} at {corner} in {spec}")
    return matches[0]


# MEASUREMENTS

def spectrum(t, v, cycles=SPECTRUM_CYCLES, points=SPECTRUM_POINTS):
    """Spectrum of the last whole cycles of v, in dB against its fundamental.

    The record is interpolated (cubic spline) onto a uniform grid of exactly
    `cycles` periods of the fitted frequency and windowed (four-term Blackman-Harris), so neither
    the transient's uneven steps nor a part cycle leaks into the harmonics.
    """
    t, (v,) = measure.check_record(t, v)
    fit = measure.fit_quadrature(t, v, v, cycles=cycles)
    freq = fit.freq_hz
    span = cycles / freq
    if t[-1] - span < t[0]:
        raise MeasureError(f"record holds fewer than {cycles} cycles")
    count = cycles * points
    grid = t[-1] - span + np.arange(count) * (span / count)
    samples = CubicSpline(t, v)(grid)
    samples = samples - np.mean(samples)
    n = np.arange(count)
    window = (0.35875 - 0.48829 * np.cos(2 * np.pi * n / count) + 0.14128 * np.cos(4 * np.pi * n / count)
              - 0.01168 * np.cos(6 * np.pi * n / count))
    amplitude = np.abs(np.fft.rfft(samples * window))
    bins = np.fft.rfftfreq(count, d=span / count)
    fundamental = amplitude[cycles]
    if fundamental <= 0:
        raise MeasureError("the record has no fundamental")
    level = 20 * np.log10(np.maximum(amplitude, 1e-12 * fundamental) / fundamental)
    return bins, level, freq


def harmonic_levels(bins, level, freq, count=HARMONICS):
    """dBc of harmonics 2..count, each the peak within one bin of k f."""
    step = bins[1] - bins[0]
    found = []
    for k in range(2, count + 1):
        near = np.abs(bins - k * freq) <= 1.5 * step
        if not near.any():
            raise MeasureError(f"harmonic {k} is outside the spectrum")
        found.append((k, float(np.max(level[near]))))
    return found


def envelope(t, v, t0=0.0):
    """Smoothed per-cycle peak-to-peak of v, as the start-up bench judges it, against time from t0."""
    centres, pp = measure.cycle_envelope(t, v)
    if pp.size < ENVELOPE_CYCLES:
        raise MeasureError(f"{pp.size} cycles, fewer than {ENVELOPE_CYCLES}")
    return measure.running_mean(centres, ENVELOPE_CYCLES) - t0, measure.running_mean(pp, ENVELOPE_CYCLES)


def share_within(values, limit):
    x = np.asarray(values, dtype=float)
    return float(np.mean(np.abs(x) <= limit))


# FIGURES OF THE RUNS

def ol_samples(spec):
    """Phase error and amplitude match of every mismatch sample of the ol bench at tt."""
    found = sorted((sample, path) for corner, params, sample, path in runs(spec, "ol")
                   if corner == "tt" and sample is not None and not params)
    if len(found) != OL_SAMPLES:
        raise MeasureError(f"{len(found)} mismatch samples of ol at tt in {spec}, not {OL_SAMPLES}")
    table = [[one_figure(path / "command.log", "phase_err_deg"), one_figure(path / "command.log", "amp_match_db")]
             for _, path in found]
    return np.array(table)


def trimmed_points(spec, values):
    """(code, freq_err_pct) of the closed-loop trim at each corner."""
    points = {}
    for corner in CORNERS:
        matches = [path for c, params, sample, path in runs(spec, "trim") if c == corner and sample is None]
        if len(matches) != 1:
            raise MeasureError(f"{len(matches)} trim runs at {corner} in {spec}")
        log = matches[0] / "command.log"
        code = one_figure(log, "code")
        error = one_figure(log, "freq_err_pct")
        listed = [row["value"] for row in values if row["row"] == "freq_trimmed" and row["where"].split()[0] == corner]
        if len(listed) != 1 or abs(listed[0] - error) > 1e-3 + 1e-4 * abs(error):
            raise MeasureError(f"trim at {corner}: the log gives {error:.4g} %, values.csv {listed}")
        points[corner] = (int(code), error)
    return points


def drift_points(spec):
    """freq_dev_pct with the code held, by corner, temperature and supply."""
    points = {}
    for corner, params, sample, path in runs(spec, "drift"):
        if sample is not None:
            continue
        if set(params) != {"temp", "vdd"}:
            raise MeasureError(f"drift run {path.name} is not at a temperature and a supply")
        points.setdefault(corner, []).append((params["temp"], params["vdd"], one_figure(path / "command.log", "freq_dev_pct")))
    for corner in CORNERS:
        if len(points.get(corner, [])) != 4:
            raise MeasureError(f"{len(points.get(corner, []))} drift runs at {corner}, not 4")
        points[corner].sort()
    return points


def startup_record(spec):
    folder = nominal_run(spec, "startup", "tt")
    vectors = read_raw(folder / "startup_ramp.raw")
    t = post.vector(vectors, "time")
    vi = post.vector(vectors, "v(ip)") - post.vector(vectors, "v(in)")
    vq = post.vector(vectors, "v(qp)") - post.vector(vectors, "v(qn)")
    t0 = post.log_value(folder / "startup.log", "t0_ramp_us") * 1e-6
    return envelope(t, vi, t0), envelope(t, vq, t0)


def spectrum_record(spec):
    folder = nominal_run(spec, "osc", "tt")
    vectors = read_raw(folder / "osc.raw")
    t = post.vector(vectors, "time")
    vi = post.vector(vectors, "v(ip)") - post.vector(vectors, "v(in)")
    return spectrum(t, vi)


# PLOTS

def plots(folder, models, trimmed, ol, start, spec_i, drift):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    style = {"tt": "C0", "slow_cold": "C1", "fast_hot": "C3"}
    names = []

    def save(figure, name):
        figure.tight_layout()
        figure.savefig(folder / name, dpi=80)
        plt.close(figure)
        names.append(name)

    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        sweep = models[corner]["sweep"]
        axes.plot(sweep[:, 0], sweep[:, 1] * 1e-6, color=style[corner], label=f"{corner}, model")
        code, error = trimmed[corner]
        axes.plot(code, 1 + error / 100, "o", color=style[corner], mfc="none", label=f"{corner}, trimmed (transistors)")
    axes.axhspan(0.99, 1.01, color="0.9")
    axes.set_xlabel("trim code")
    axes.set_ylabel("frequency (MHz)")
    axes.legend(fontsize=7, ncol=2)
    save(figure, "freq_code.png")

    figure, axes = plt.subplots(figsize=(6, 3.6))
    model_phase = models["tt"]["samples_table"][:, 0]
    edges = np.linspace(min(model_phase.min(), ol[:, 0].min()), max(model_phase.max(), ol[:, 0].max()), 31)
    axes.hist(model_phase, bins=edges, density=True, alpha=0.5, label=f"model, {model_phase.size} samples")
    axes.hist(ol[:, 0], bins=edges, density=True, histtype="step", lw=1.5, color="k",
              label=f"extracted core (ol), {ol.shape[0]} samples")
    axes.set_xlabel("phase error at tt (deg)")
    axes.set_ylabel("density (1/deg)")
    axes.legend(fontsize=7)
    save(figure, "phase_hist.png")

    figure, axes = plt.subplots(figsize=(6, 3.6))
    for (t, pp), label in zip(start, ("I", "Q")):
        axes.plot(t * 1e6, pp * 1e3, label=label)
    final = float(np.mean(start[0][1][-20:])) * 1e3
    axes.axhspan(0.95 * final, 1.05 * final, color="0.9", label="within 5 % of final")
    axes.set_xlabel("time from the start of the supply ramp (us)")
    axes.set_ylabel("amplitude (mVpp)")
    axes.legend(fontsize=7)
    save(figure, "startup.png")

    bins, level, _ = spec_i
    figure, axes = plt.subplots(figsize=(6, 3.6))
    keep = bins <= 10e6
    axes.plot(bins[keep] * 1e-6, level[keep], lw=0.8)
    axes.set_ylim(max(-140, float(level[keep].min()) - 5), 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("I (dBc)")
    save(figure, "spectrum.png")

    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        for vdd, marker in ((min(p[1] for p in drift[corner]), "v"), (max(p[1] for p in drift[corner]), "^")):
            row = [(temp, dev) for temp, supply, dev in drift[corner] if supply == vdd]
            axes.plot([r[0] for r in row], [r[1] for r in row], marker=marker, color=style[corner],
                      label=f"{corner}, {vdd:.1f} V")
        axes.plot(27, trimmed[corner][1], "o", color=style[corner], mfc="none")
    axes.axhspan(-5, 5, color="0.93")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("frequency from 1.00 MHz (%)")
    axes.legend(fontsize=7, ncol=3)
    save(figure, "drift.png")
    return names


# TEXT

TEMPLATE = """# tabby-quad datasheet

Generated by `make datasheet` (python3 -m tabby_quad.datasheet) from {records}. Do not edit: rerun it after a new run.

tabby-quad is a 1 MHz sine quadrature oscillator on IHP SG13G2. Two fully balanced signal-differencing all-pass stages, each followed by an emitter-degenerated gain stage, form a ring with one inversion. Each all-pass stage subtracts a unity buffer from a low-pass of gain 2, so it gives (1 - s tau)/(1 + s tau) and -90 degrees at omega0 = I_F/(8 n_F V_T C), and the ring nodes ahead of the two stages are I and Q. I_F is a PTAT current times a 5-bit code, which cancels V_T. An amplitude loop holds the ring at 100 mVpp differential, a DC servo per stage nulls the offset of each ring node pair, and emitter followers drive the outputs.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V |
| en | input | high runs the IP, low turns every current off and resets the amplitude loop |
| trim0 .. trim4 | input | static CMOS code at vdd level, trim4 the MSB, I_F = I_U (58 + code) |
| ip, in | output | I, differential, into 2 pF each |
| qp, qn | output | Q, lagging I by 90 degrees, into 2 pF each |

## Operating conditions

| condition | range |
|---|---|
| supply | 3.0 to 3.6 V |
| temperature | -40 to 105 C |
| load | 2 pF on each output |
| trim code | set at 27 C and 3.3 V, then held |
| supply ramp | 0 V to VDD in 10 us, as in the start-up bench; a 1 us ramp fails the 1.5 V V_CE bound in the gain pairs |

The corners are {corners}.

{load_text}

## Electrical characteristics

Transistor figures come from the signoff records in `{signoff}` ({run}), and the source column names the bench in parentheses. The benches that use the drawn core simulate Magic's extraction of it (capacitance only), with every other block as its schematic and estimated wire loads. The block benches simulate their block's schematic. Where a row is judged at several temperatures and supplies, or at several outputs, the cell gives the range, and a mismatch row gives mean - 3 sigma and mean + 3 sigma. The status is signoff's verdict in its own words, which say "on the schematic" for every row because the blocks around the core have no layout; the source column says what was simulated.

{electrical}

### Model

The error model (tabby_quad/model.py) takes tau and the stage gains from block benches at each corner. It gives the 32-code sweep and 500-sample yields. The mismatch behind every corner's yields is the spread of one 50-sample run at tt, applied to that corner's nominal stages, because no mismatch run is made at the extremes.

{model_table}

![frequency against code](datasheet/freq_code.png)

The lines are the model's sweep at each corner, the circles the closed-loop trim of the transistors (extracted core).

![phase error](datasheet/phase_hist.png)

{phase_text}

## Trim

The code is picked once, at 27 C and 3.3 V, and then held over temperature and supply. Each frequency is read once it has settled, which after power-up or an en edge takes longer than the amplitude's start-up.

1. Run the part at code 16 and measure the frequency f16.
2. Take the code c = round((58 + 16) x 1 MHz / f16 - 58), limited to 0 to 31, since I_F and the frequency scale with 58 + code in units of I_U.
3. Measure at c and at its neighbour toward 1 MHz, and keep the nearer.

{trim_table}

![drift](datasheet/drift.png)

With the code held, the frequency moves as below (closed loop, extracted core). The open circles are the trimmed points at 27 C and 3.3 V.

{drift_table}

## Supply current

{idd_text}

## Start-up

![start-up](datasheet/startup.png)

{startup_text}

The start-up row counts the amplitude. The frequency settles later, because the bias cell's ipf output charges the I_F mirror's gates, so the ring runs below its trimmed frequency for some time after the amplitude has settled.

## Spectrum

![spectrum of I](datasheet/spectrum.png)

{spectrum_text}

## Known limits

Each open item of signoff/pending, as listed there:

{pending}

{noise_text}

## Layout

![tq_core](layout.png)

{layout_text}
"""


def core_size(gds):
    """Width and height in um of the bounding box of the one top cell of GDS."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(need(Path(gds))))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MeasureError(f"{gds} has {len(tops)} top cells, not one")
    box = tops[0].dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise MeasureError(f"{gds}: its top cell {tops[0].name} draws nothing")
    return box.width(), box.height()


def number(value, digits=3):
    return f"{value:.{digits}g}" if abs(value) >= 1e-3 or value == 0 else f"{value:.2e}"


def cell_text(values):
    if not values:
        return ""
    if len(values) == 1:
        return number(values[0], 4)
    if len(values) == 2:
        return " / ".join(number(v, 4) for v in values)
    return f"{number(min(values), 4)} to {number(max(values), 4)}"


def source_of(spec):
    """What a row's figure simulates, and its bench; the second ring's benches end in _nN."""
    bench = spec["figure"].split(".")[0]
    kind = re.sub(r"_n\d+$", "", bench)
    if kind in MODEL_BENCHES:
        return f"model against transistors ({bench})"
    if bench == "noise":
        return ".noise estimate, extracted core (noise)"
    if spec.get("samples"):
        return f"extracted core, {spec['samples']} mismatch samples ({bench})"
    if kind in CORE_BENCHES:
        return f"extracted core ({bench})"
    return f"schematic ({bench})"


def corner_of(where):
    """The corner of a values.csv 'where' field ('tt temp=27 vdd=3.3', 'tt, 3sigma of 50 samples')."""
    return re.split(r"[\s,]+", where.strip(), maxsplit=1)[0]


def electrical_table(specs, values, table):
    """One line a row: its figure at each corner, source and signoff's status.

    A row that these records did not run, or that left no value, is listed as such.
    """
    status = {row["Row"]: row for row in table}
    known = {spec.get("about", spec["name"]) for spec in specs}
    stray = [row for row in status if row not in known]
    if stray:
        raise MeasureError(f"table.md row '{stray[0]}' is not a row of the configuration")
    lines = ["| row | limit | tt | slow_cold | fast_hot | unit | source | status |",
             "|---|---|---|---|---|---|---|---|"]
    for spec in specs:
        about = spec.get("about", spec["name"])
        if about not in status:
            lines.append(f"| {about} | | | | | {spec.get('unit', '')} | {source_of(spec)} | not run in these records |")
            continue
        cells = []
        for corner in CORNERS:
            cells.append(cell_text([row["value"] for row in values
                                    if row["row"] == spec["name"] and corner_of(row["where"]) == corner]))
        line = status[about]
        state = line["Status"] if any(cells) else f"no value: {line['Status']}"
        lines.append(f"| {about} | {line['Limit']} | {' | '.join(cells)} | {spec.get('unit', '')} | "
                     f"{source_of(spec)} | {state} |")
    return "\n".join(lines)


def model_table(models):
    lines = ["| figure | " + " | ".join(CORNERS) + " |", "|---|---|---|---|"]
    rows = [
        ("frequency at code 16 against the closed-loop transistors (%)", lambda m: number(m["freq_err_pct"], 3)),
        ("trim code / residual after trim (%)", lambda m: f"{int(m['code'])} / {number(m['residual_pct'], 3)}"),
        ("largest code step (%)", lambda m: number(m["largest_step_pct"], 4)),
        ("phase error, mean / sigma (deg)",
         lambda m: f"{number(m['phase_err_deg']['mean'], 3)} / {number(m['phase_err_deg']['sigma'], 3)}"),
        ("phase error, mean + 3 sigma (deg)", lambda m: number(m["phase_err_deg"]["mean_plus_3sigma"], 3)),
        ("amplitude match, mean + 3 sigma (dB)", lambda m: number(m["amp_match_db"]["mean_plus_3sigma"], 3)),
        ("share of samples within the phase limit", lambda m: number(m["phase_err_deg"]["share_within"], 3)),
        ("share of parts that trim within 1 %", lambda m: number(m["trim_share"], 3)),
    ]
    for label, text in rows:
        lines.append(f"| {label} | " + " | ".join(text(models[c]) for c in CORNERS) + " |")
    lines.append("| run, commit | " + " | ".join(f"{models[c]['run']}, {models[c]['commit']}" for c in CORNERS) + " |")
    return ("Source: model, " + str(MODEL_SAMPLES) + " samples a corner, each drawn from the mismatch "
            "spread at tt.\n\n" + "\n".join(lines))


def pending_text(rows):
    return "\n".join(f"- **{key}**: {reason}" for key, reason in rows)


def noise_text(spec, run):
    folder = nominal_run(spec, "noise", "tt")
    cells = need(folder / "cells.spice").read_text(errors="replace")
    result = noise_split.split(read_raw(folder / "noise_split.raw"), noise_split.core_devices(cells))
    total = result["total"] ** 2
    first, second = sorted(noise_split.GROUPS, key=lambda group: -result["powers"][group])[:2]
    lines = ["| group | share of output noise power | nV/rtHz at the all-pass input |", "|---|---|---|"]
    for group in noise_split.GROUPS:
        power = result["powers"][group]
        lines.append(f"| {group} | {100 * power / total:.1f} % | {np.sqrt(power) / result['gain'] * 1e9:.1f} |")
    return (f"The spot noise at one all-pass input is {result['total'] / result['gain'] * 1e9:.1f} nV/rtHz at tt "
            f"against the stretch limit of 30 nV/rtHz (.noise estimate, extracted core with schematic blocks, "
            f"{run}). Its split by source, from the noise bench's own record:\n\n" + "\n".join(lines) +
            f"\n\nThe two largest shares are the {first} and the {second}. doc/noise.md gives the hand "
            "estimate of what 30 nV/rtHz would take.")


# SECOND RING

COARSE = range(1, 16)
WIDE_ENDS = (2, 8, 15)  # the model's closed-loop runs and the trim rows
WIDE_TARGET_HZ = 0.125e6  # a step of n
WIDE_HEADING = "## Second ring (tq_wtop)"
WIDE_MODEL_KEYS = ("corner", "run", "commit", "source", "freq_err_pct", "worst_n", "rows", "coarse")
WIDE_ROW_KEYS = ("model_hz", "ring_hz", "err_pct")


def finite(value, name, path):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
        raise MeasureError(f"{path}: {name} is not a number")
    return float(value)


def read_wide_model(folder):
    """The second ring's model record with every coarse code, model_wide.json."""
    path = need(Path(folder) / "model_wide.json")
    record = json_record(path, WIDE_MODEL_KEYS)
    if record["source"] != "model":
        raise MeasureError(f"{path}: source is {record['source']}, not model")
    if record["corner"] != "tt":
        raise MeasureError(f"{path} is for corner {record['corner']}, not tt")

    coarse = record["coarse"] if isinstance(record["coarse"], dict) else {}
    absent = [n for n in COARSE if str(n) not in coarse]
    if absent:
        raise MeasureError(f"{path} has no sweep at n = {', '.join(map(str, absent))} (make wide-model runs every n)")
    sweeps = {}
    for n in COARSE:
        entry = coarse[str(n)]
        sweep = np.asarray(entry.get("sweep") if isinstance(entry, dict) else None, dtype=float)
        if sweep.shape != (CODES, 2) or not np.all(np.isfinite(sweep)) or not np.all(sweep[:, 1] > 0):
            raise MeasureError(f"{path}: the sweep at n = {n} must be {CODES} [code, freq_hz] pairs")
        if not np.array_equal(sweep[:, 0], np.arange(CODES)):
            raise MeasureError(f"{path}: the sweep codes at n = {n} are not 0 to {CODES - 1} in order")
        sweeps[n] = sweep[:, 1]

    rows = {}
    listed = record["rows"] if isinstance(record["rows"], dict) else {}
    for n in WIDE_ENDS:
        row = listed.get(str(n))
        if not isinstance(row, dict) or set(WIDE_ROW_KEYS) - set(row):
            raise MeasureError(f"{path}: the closed-loop comparison at n = {n} must hold {', '.join(WIDE_ROW_KEYS)}")
        rows[n] = {key: finite(row[key], f"rows.{n}.{key}", path) for key in WIDE_ROW_KEYS}
        if abs(rows[n]["err_pct"] - 100 * (rows[n]["model_hz"] / rows[n]["ring_hz"] - 1)) > 1e-6:
            raise MeasureError(f"{path}: err_pct at n = {n} is not its model against its closed loop")
        if abs(rows[n]["model_hz"] / sweeps[n][16] - 1) > 1e-9:
            raise MeasureError(f"{path}: the model at n = {n} is not its sweep at code 16")
    error = finite(record["freq_err_pct"], "freq_err_pct", path)
    if min(abs(error - row["err_pct"]) for row in rows.values()) > 1e-9 \
            or abs(error) < max(abs(row["err_pct"]) for row in rows.values()):
        raise MeasureError(f"{path}: freq_err_pct {error:g} is not the largest error of the comparisons")
    return {"run": str(record["run"]), "commit": str(record["commit"]), "sweeps": sweeps, "rows": rows,
            "freq_err_pct": error}


def wide_trim_points(spec, values):
    """(code, freq_hz, freq_err_pct) of the closed-loop trim at each n of WIDE_ENDS, at tt."""
    points = {}
    for n in WIDE_ENDS:
        log = nominal_run(spec, f"trim_n{n}", "tt") / "command.log"
        code, freq, error = (one_figure(log, name) for name in ("code", "freq_mhz", "freq_err_pct"))
        if abs(100 * (freq / (n * WIDE_TARGET_HZ * 1e-6) - 1) - error) > 1e-3 + 1e-4 * abs(error):
            raise MeasureError(f"{log}: freq_mhz {freq:g} and freq_err_pct {error:g} disagree")
        listed = [row["value"] for row in values if row["row"] == f"freq_trimmed_n{n}" and corner_of(row["where"]) == "tt"]
        if len(listed) != 1 or abs(listed[0] - error) > 1e-3 + 1e-4 * abs(error):
            raise MeasureError(f"trim at n = {n}: the log gives {error:.4g} %, values.csv {listed}")
        points[n] = (int(code), freq * 1e6, error)
    return points


def coverage(sweeps):
    """Lowest and highest frequency, and each gap between adjacent coarse codes as (n, top of n, bottom of n + 1)."""
    ordered = sorted(sweeps)
    gaps = [(n, float(np.max(sweeps[n])), float(np.min(sweeps[m])))
            for n, m in zip(ordered, ordered[1:]) if np.max(sweeps[n]) < np.min(sweeps[m])]
    return min(float(np.min(s)) for s in sweeps.values()), max(float(np.max(s)) for s in sweeps.values()), gaps


def wide_plot(folder, wide, trimmed):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    figure, axes = plt.subplots(figsize=(6, 4.2))
    colours = plt.get_cmap("viridis")
    for n, sweep in wide["sweeps"].items():
        axes.plot(np.arange(CODES), sweep * 1e-6, color=colours((n - 1) / 14), lw=1.0)
        axes.annotate(f"{n}", (CODES - 1, sweep[-1] * 1e-6), xytext=(3, 0), textcoords="offset points",
                      fontsize=6, va="center")
    axes.plot([16] * len(wide["rows"]), [row["ring_hz"] * 1e-6 for row in wide["rows"].values()], "kx",
              label="closed loop, code 16 (transistors)")
    axes.plot([p[0] for p in trimmed.values()], [p[1] * 1e-6 for p in trimmed.values()], "o", color="C3",
              mfc="none", label="closed loop, trimmed (transistors)")
    axes.set_yscale("log")
    axes.set_yticks([0.1, 0.2, 0.5, 1.0, 2.0])
    axes.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlim(0, CODES + 1)
    axes.set_xlabel("fine code (lines: model at coarse code n, labelled at the right)")
    axes.set_ylabel("frequency (MHz)")
    axes.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    path = folder / "wide_code.png"
    figure.savefig(path, dpi=80)
    plt.close(figure)
    if path.stat().st_size > 100_000:
        raise MeasureError(f"{path.name} is {path.stat().st_size} bytes, over 100 kB")
    return path.name


WIDE_TEMPLATE = """{heading}

tq_wtop is the ring above with a second, 4-bit coarse code n. It scales the reference of the I_F mirror to n/8 of the bias cell's current, so the frequency follows n (58 + code), and at n = 8 it is the 1 MHz ring. The zero and the OTA of the amplitude loop and the tails of the offset servos follow n as well, so the loops keep their margins in cycles. The drawn core, gain stages, buffers and bias cell are the ones above.

This section is generated by `make datasheet` from {records}.

### Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V |
| en | input | high runs the IP, low turns every current off and resets the amplitude loop |
| trim0 .. trim4 | input | fine code, static CMOS at vdd level, trim4 the MSB |
| c0 .. c3 | input | coarse code n = c0 + 2 c1 + 4 c2 + 8 c3, 1 to 15, static CMOS at vdd level |
| ip, in | output | I, differential, into 2 pF each |
| qp, qn | output | Q, lagging I by 90 degrees, into 2 pF each |

### Coarse and fine code

![frequency against coarse and fine code](datasheet/wide_code.png)

The lines are the model at tt (tabby_quad/wide_model.py, {model_run}, commit {model_commit}). At each n it takes the two stages from the wide_ol bench at code 16, I_F of every fine code from the idac bench and n_F V_T from the npn_vt bench, each run at that n's current, and the ring amplitude from closed-loop runs at n = 2, 8 and 15 (interpolated in n between them). The benches simulate the extracted core with the other blocks as schematics. The crosses are those closed-loop runs at code 16 and the circles the closed-loop trim at 27 C and 3.3 V ({wide_run}), both transistors with the extracted core. `make datasheet` draws the plot from these records.

{coverage_text}

{range_table}

The model against the closed-loop transistors at code 16, tt (row model_freq_wide, +/-2 %):

{comparison_table}

### Trim

The fine code is searched at 27 C and 3.3 V as for the 1 MHz ring, with n/8 MHz as the target.

{trim_table}

### Characteristics

Transistor figures come from the signoff records in `{signoff}` ({wide_run}). Every bench of the second ring simulates the extracted core with the other blocks as schematics and estimated wire loads, and the source column names the bench. The columns and the status read as in the electrical characteristics above.

{electrical}
"""


def wide_section(args, out):
    """The second ring's section and its plot, from a signoff run of its configuration and the model's record."""
    spec = Path(args.wide_signoff) / "spec"
    values = read_values(spec / "values.csv")
    table = read_table(spec / "table.md")
    specs = read_specs(args.wide_config)
    wide = read_wide_model(args.wide_model)
    trimmed = wide_trim_points(spec, values)
    wide_plot(Path(out) / "datasheet", wide, trimmed)
    wide_run = f"signoff run of {args.wide_config}, commit {args.wide_commit}"

    low, high, gaps = coverage(wide["sweeps"])
    coverage_text = (f"Over the whole code space the model spans {low * 1e-6:.3f} to {high * 1e-6:.3f} MHz. "
                     + (" ".join(f"Between n = {n} and {n + 1} it leaves a gap from {top * 1e-6:.3f} to "
                                 f"{bottom * 1e-6:.3f} MHz." for n, top, bottom in gaps)
                        if gaps else "Adjacent coarse codes overlap everywhere, so there is no gap."))

    range_lines = ["| n | code 0 (MHz) | code 16 (MHz) | code 31 (MHz) |", "|---|---|---|---|"]
    for n, sweep in wide["sweeps"].items():
        range_lines.append(f"| {n} | {sweep[0] * 1e-6:.4f} | {sweep[16] * 1e-6:.4f} | {sweep[-1] * 1e-6:.4f} |")

    comparison_lines = ["| n | model (MHz) | closed loop (MHz) | model error (%) |", "|---|---|---|---|"]
    for n, row in wide["rows"].items():
        comparison_lines.append(f"| {n} | {row['model_hz'] * 1e-6:.4f} | {row['ring_hz'] * 1e-6:.4f} | "
                                f"{row['err_pct']:+.2f} |")

    trim_lines = ["| n | target (MHz) | code | frequency (MHz) | from target (%) | source |", "|---|---|---|---|---|---|"]
    for n, (code, freq, error) in trimmed.items():
        trim_lines.append(f"| {n} | {n * WIDE_TARGET_HZ * 1e-6:.3f} | {code} | {freq * 1e-6:.4f} | {error:+.2f} | "
                          f"extracted core (trim_n{n}) |")

    return WIDE_TEMPLATE.format(
        heading=WIDE_HEADING,
        records=(f"`{spec}/table.md`, `values.csv` and the trim_n* runs there ({wide_run}), "
                 f"`{args.wide_model}/model_wide.json` and `{args.wide_config}`"),
        model_run=wide["run"], model_commit=wide["commit"], wide_run=wide_run,
        coverage_text=coverage_text,
        range_table="\n".join(range_lines),
        comparison_table="\n".join(comparison_lines),
        trim_table="\n".join(trim_lines),
        signoff=args.wide_signoff,
        electrical=electrical_table(specs, values, table),
    )


def replace_wide_section(text, section):
    """TEXT with its second-ring section, which runs to the end, replaced by SECTION (or SECTION appended)."""
    head, found, _ = text.partition("\n" + WIDE_HEADING + "\n")
    return (head if found else text).rstrip("\n") + "\n\n" + section


def write(args):
    signoff = Path(args.signoff)
    spec = signoff / "spec"
    values = read_values(spec / "values.csv")
    table = read_table(spec / "table.md")
    specs = read_specs(args.config)
    pending = read_pending(args.pending)
    models = {corner: read_model(args.model, corner) for corner in CORNERS}
    trimmed = trimmed_points(spec, values)
    drift = drift_points(spec)
    ol = ol_samples(spec)
    start = startup_record(spec)
    spec_i = spectrum_record(spec)
    run = f"commit {args.commit}"

    out = Path(args.out)
    names = plots(out / "datasheet", models, trimmed, ol, start, spec_i, drift)
    for name in names:
        size = (out / "datasheet" / name).stat().st_size
        if size > 100_000:
            raise MeasureError(f"{name} is {size} bytes, over 100 kB")
    wide_text = wide_section(args, out)
    width, height = core_size(args.layout)
    layout_text = (f"The drawn core (the I_F mirror and both all-pass stages) is {width:.1f} x {height:.1f} um, "
                   f"the bounding box of its top cell in {args.layout}. `make layout` draws it and renders the picture.")

    by_row = {}
    for row in values:
        by_row.setdefault(row["row"], []).append(row)

    skew = {c: [r["value"] for r in by_row.get("pin_load_skew", []) if corner_of(r["where"]) == c] for c in CORNERS}
    if not all(skew.values()):
        raise MeasureError("pin_load_skew has no value at every corner in these records")
    load_text = ("A difference between the loads of the I and the Q pins moves the phase error: each percent of "
                 "load capacitance that one pair carries above the other adds "
                 + ", ".join(f"{max(skew[c]):.3f} deg at {c}" for c in CORNERS)
                 + f" (load_skew bench, output buffers at the ring level, schematic, {run}). "
                 f"Routing that keeps the four pin loads within 1 % of each other keeps this at or below "
                 f"{max(max(v) for v in skew.values()):.3f} deg.")

    ol_stats = statistics(ol[:, 0])
    model_stats = statistics(models["tt"]["samples_table"][:, 0])
    phase_text = (f"Phase error at tt. The model's {model_stats['samples']} samples give a mean of "
                  f"{model_stats['mean']:.3f} deg and a sigma of {model_stats['sigma']:.3f} deg "
                  f"({model_stats['low']:.3f} to {model_stats['high']:.3f} deg at 3 sigma). The extracted core's "
                  f"{ol_stats['samples']} samples of the ol bench give {ol_stats['mean']:.3f} and {ol_stats['sigma']:.3f} deg "
                  f"({ol_stats['low']:.3f} to {ol_stats['high']:.3f} deg), with "
                  f"{100 * share_within(ol[:, 0], 1.0):.0f} % of them within 1 deg.")

    trim_lines = ["| corner | code | frequency after trim (%) | source |", "|---|---|---|---|"]
    for corner in CORNERS:
        code, error = trimmed[corner]
        trim_lines.append(f"| {corner} | {code} | {error:+.2f} | extracted core, {run} |")

    drift_lines = ["| corner | temperature (C) | supply (V) | frequency from 1.00 MHz (%) |", "|---|---|---|---|"]
    for corner in CORNERS:
        for temp, vdd, dev in drift[corner]:
            drift_lines.append(f"| {corner} | {temp:g} | {vdd:.1f} | {dev:+.2f} |")

    idd = {corner: one_figure(nominal_run(spec, "osc", corner) / "command.log", "idd_ua") for corner in CORNERS}
    listed = [row["value"] for row in by_row.get("idd", []) if row["where"].split()[0] == "tt"]
    if len(listed) != 1 or abs(listed[0] - idd["tt"]) > 1e-3 * abs(idd["tt"]):
        raise MeasureError(f"supply current at tt: the osc log gives {idd['tt']:.4g} uA, values.csv {listed}")
    idd_text = (f"The supply current, oscillating and settled, is {idd['tt']:.1f} uA at tt against the "
                f"specification's 300 uA there, {idd['slow_cold']:.1f} uA at slow_cold and {idd['fast_hot']:.1f} uA "
                f"at fast_hot, where the specification gives no limit (osc bench, extracted core, {run}).")

    (ti, pi), (tq, pq) = start
    startup_rows = by_row.get("startup", [])
    times = {c: [r["value"] for r in startup_rows if r["where"].split()[0] == c] for c in CORNERS}
    startup_text = (f"The plot shows the envelope of I and Q at tt after the supply ramp (startup bench, averaged "
                    f"over {ENVELOPE_CYCLES} cycles, extracted core, {run}). They settle at "
                    f"{np.mean(pi[-20:]) * 1e3:.1f} and {np.mean(pq[-20:]) * 1e3:.1f} mVpp. The start-up row "
                    f"(supply ramp / en edge, to within 5 % of the final amplitude, at most 150 us) reads "
                    + ", ".join(f"{' / '.join(f'{t:.1f}' for t in times[c])} us at {c}" for c in CORNERS if times[c])
                    + ".")

    bins, level, freq = spec_i
    harmonic_cells = ", ".join(f"H{k} {lvl:.1f} dBc" for k, lvl in harmonic_levels(bins, level, freq))
    thd = by_row.get("thd", [])
    thd_tt = [r["value"] for r in thd if r["where"].split()[0] == "tt"]
    spectrum_text = (f"I at tt over the last {SPECTRUM_CYCLES} cycles of the osc bench (extracted core, {run}), "
                     f"at {freq * 1e-6:.4f} MHz: {harmonic_cells}. The row THD at tt reads "
                     f"{' / '.join(f'{v:.2f}' for v in thd_tt)} % for I and Q from the sine fit.")

    text = TEMPLATE.format(
        records=(f"`{spec}/table.md`, `values.csv` and the run folders there, `{args.model}/{{{','.join(CORNERS)}}}`, "
                 f"`{args.config}` and `{args.pending}`. The records were made at commit {args.commit}"),
        corners="; ".join(f"{c} ({CORNER_TEXT[c]})" for c in CORNERS),
        load_text=load_text,
        signoff=signoff, run=run,
        electrical=electrical_table(specs, values, table),
        model_table=model_table(models),
        phase_text=phase_text,
        trim_table="\n".join(trim_lines),
        drift_table="\n".join(drift_lines),
        idd_text=idd_text,
        startup_text=startup_text,
        spectrum_text=spectrum_text,
        pending=pending_text(pending),
        noise_text=noise_text(spec, run),
        layout_text=layout_text,
    )
    (out / "datasheet.md").write_text(replace_wide_section(text, wide_text))
    return out / "datasheet.md"


def write_wide(args):
    """The second-ring section alone, written over that of an existing datasheet."""
    path = need(Path(args.out) / "datasheet.md")
    text = path.read_text()
    path.write_text(replace_wide_section(text, wide_section(args, args.out)))
    return path


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m tabby_quad.datasheet")
    parser.add_argument("--signoff", default="build/signoff/tabby_quad", help="folder of a signoff run or sim")
    parser.add_argument("--model", default="build/model", help="folder of the model's records, one a corner")
    parser.add_argument("--config", default="signoff/tabby_quad.toml", help="configuration of the rows")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--commit", help="commit of the records (not needed with --wide-only)")
    parser.add_argument("--wide-signoff", default="build/signoff/tq_wide", help="signoff run of the second ring")
    parser.add_argument("--wide-model", default="build/model/wide", help="folder of the second ring's model record")
    parser.add_argument("--wide-config", default="signoff/tq_wide.toml")
    parser.add_argument("--wide-commit", required=True, help="commit of the second ring's signoff records")
    parser.add_argument("--wide-only", action="store_true", help="rewrite the second ring's section alone")
    parser.add_argument("--layout", default="build/layout/tq_core.gds", help="the drawn core, for its size")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv[1:])
    for commit in ([] if args.wide_only else [args.commit]) + [args.wide_commit]:
        if not re.fullmatch(r"[0-9a-f]{7,40}", commit or ""):
            print(f"error: datasheet: commit '{commit}' is not a git commit", file=sys.stderr)
            return 1
    try:
        path = write_wide(args) if args.wide_only else write(args)
    except (MeasureError, OSError) as error:
        print(f"error: datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
