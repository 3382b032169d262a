"""A small signoff run and model records with known answers for the datasheet tests."""

import json
import shutil
from pathlib import Path

import numpy as np

from records import write_raw

CASES = Path(__file__).parent
CORNERS = ("tt", "slow_cold", "fast_hot")
TRIM = {"tt": (14, -0.17), "slow_cold": (30, 0.09), "fast_hot": (0, -0.18)}
DRIFT = {(-40.0, 3.0): -1.5, (-40.0, 3.6): -1.2, (105.0, 3.0): 0.4, (105.0, 3.6): 0.6}
FREQ_HZ = 0.9983e6
H2, H3 = 1e-3, 1e-2  # harmonics of I against its fundamental, -60 and -40 dBc
FINAL_PP = 0.1       # start-up envelope, V
TAU = 10e-6          # start-up envelope time constant
OL_PHASE = (-0.02, 0.08)  # mean and sigma of the ol samples, deg
IDD_UA = (241.0, 185.1, 313.6)

CONFIG = """include = "signoff/limits.toml"

[[spec]]
name = "servo_stability"
figure = "servo.decay_ratio"
max = 0.25
about = "offset servo decay ratio"
"""

LIMITS = """
[[spec]]
name = "freq_trimmed"
figure = "trim.freq_err_pct"
min = -1.0
max = 1.0
unit = "%"
about = "closed-loop frequency after trim"

[[spec]]
name = "idd"
figure = "osc.idd_ua"
max = 300.0
unit = "uA"
corners = ["tt"]
about = "supply current"

[[spec]]
name = "thd"
figure = "osc.thd_pct"
max = 1.0
unit = "%"
about = "THD of I and of Q"

[[spec]]
name = "startup"
figure = "startup.time_us"
max = 150.0
unit = "us"
about = "start-up to within 5 %"

[[spec]]
name = "freq_drift"
figure = "drift.freq_dev_pct"
min = -5.0
max = 5.0
unit = "%"
about = "frequency with the code held"

[[spec]]
name = "noise"
figure = "noise.vn_nv_rthz"
max = 30.0
unit = "nV/rtHz"
stretch = true
about = "spot noise at one all-pass input"
"""


def uneven_time(start, stop, step=10e-9, seed=3):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.6, 1.0, int((stop - start) / (0.6 * step)) + 10)
    t = start + np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= stop]


def osc_raw(path):
    t = uneven_time(60e-6, 150e-6)
    w = 2 * np.pi * FREQ_HZ
    vi = 0.05 * (np.cos(w * t) + H2 * np.cos(2 * w * t + 0.4) + H3 * np.cos(3 * w * t - 1.0))
    vq = 0.05 * np.sin(w * t)
    write_raw(path, {"time": t, "v(ip)": 1.6 + vi / 2, "v(in)": 1.6 - vi / 2,
                     "v(qp)": 1.6 + vq / 2, "v(qn)": 1.6 - vq / 2})


def startup_raw(path, t0=0.0):
    t = uneven_time(0.0, 200e-6, step=20e-9)
    w = 2 * np.pi * FREQ_HZ
    grow = np.where(t > t0, 1 - np.exp(-(t - t0) / TAU), 0.0) * 0.999 + 0.001
    vi = 0.5 * FINAL_PP * grow * np.cos(w * t)
    vq = 0.5 * FINAL_PP * grow * np.sin(w * t)
    write_raw(path, {"time": t, "v(ip)": 1.6 + vi / 2, "v(in)": 1.6 - vi / 2,
                     "v(qp)": 1.6 + vq / 2, "v(qn)": 1.6 - vq / 2})


def ol_phases(count=50, seed=11):
    rng = np.random.default_rng(seed)
    return OL_PHASE[0] + OL_PHASE[1] * rng.standard_normal(count), 0.02 * rng.standard_normal(count)


def model_samples(seed):
    rng = np.random.default_rng(seed)
    return np.column_stack([0.01 + 0.1 * rng.standard_normal(500), 0.03 * rng.standard_normal(500)])


def stats(x, limit):
    mean, sigma = float(np.mean(x)), float(np.std(x, ddof=1))
    return {"samples": int(x.size), "mean": mean, "sigma": sigma,
            "mean_plus_3sigma": abs(mean) + 3 * sigma, "share_within": float(np.mean(np.abs(x) <= limit))}


def model_run(folder):
    for k, corner in enumerate(CORNERS):
        target = Path(folder) / corner
        target.mkdir(parents=True, exist_ok=True)
        samples = model_samples(20 + k)
        scale = (0.85, 0.82, 1.18)[k]
        sweep = [[code, scale * (58 + code) / 72 * 1e6] for code in range(32)]
        record = {"corner": corner, "run": "make model", "commit": "abc1234", "source": "model",
                  "freq_err_pct": 0.4, "code": TRIM[corner][0], "residual_pct": 0.1, "largest_step_pct": 1.36,
                  "sweep": sweep, "phase_err_deg": stats(samples[:, 0], 1.0),
                  "amp_match_db": stats(samples[:, 1], 0.2), "trim_share": 0.99}
        (target / "model.json").write_text(json.dumps(record))
        (target / "samples.csv").write_text("phase_err_deg,amp_match_db\n" + "\n".join(
            f"{p:.9g},{a:.9g}" for p, a in samples) + "\n")


def signoff_run(folder):
    spec = Path(folder) / "spec"
    spec.mkdir(parents=True, exist_ok=True)
    values = ["row,where,value,unit,netlist"]
    for corner in CORNERS:
        code, error = TRIM[corner]
        values.append(f"freq_trimmed,{corner} temp=27.0 vdd=3.3,{error},%,schematic")
        run = spec / "trim" / f"{corner}_temp_27.0_vdd_3.3"
        run.mkdir(parents=True)
        (run / "command.log").write_text(f"open loop code 16: f180 0.99 MHz\ncode = {code}\nfreq_err_pct = {error}\n")
        for (temp, vdd), dev in DRIFT.items():
            shift = CORNERS.index(corner) * 0.1
            values.append(f"freq_drift,{corner} temp={temp} vdd={vdd},{dev + shift},%,schematic")
            run = spec / "drift" / f"{corner}_temp_{temp}_vdd_{vdd}"
            run.mkdir(parents=True)
            (run / "command.log").write_text(f"code = {code}\nfreq_dev_pct = {dev + shift}\n")
        values.append(f"thd,{corner},0.22,%,schematic")
        values.append(f"thd,{corner},0.21,%,schematic")
        values.append(f"startup,{corner},41.2,us,schematic")
        values.append(f"startup,{corner},34.9,us,schematic")
        values.append(f"pin_load_skew,{corner},{(0.032, 0.038, 0.026)[CORNERS.index(corner)]},deg/%,schematic")
    values.append("idd,tt,241.0,uA,schematic")
    for corner, ratio in zip(CORNERS, (0.0, 0.01, 0.0)):
        values.append(f"servo_stability,{corner},{ratio},,schematic")
    values.append("noise,tt,121.655,nV/rtHz,schematic")
    (spec / "values.csv").write_text("\n".join(values) + "\n")

    table = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |",
             "|---|---|---|---|---|---|---|---|",
             "| closed-loop frequency after trim | at least -1, at most 1 | -0.18 | % | fast_hot | -0.18 | 0.09 | met on the schematic |",
             "| supply current | at most 300 | 241 | uA | tt | 241 | 241 | met on the schematic |",
             "| THD of I and of Q | at most 1 | 0.22 | % | tt | 0.21 | 0.22 | met on the schematic |",
             "| start-up to within 5 % | at most 150 | 41.2 | us | tt | 34.9 | 41.2 | met on the schematic |",
             "| frequency with the code held | at least -5, at most 5 | -1.5 | % | tt | -1.5 | 0.8 | met on the schematic |",
             "| offset servo decay ratio | at most 0.25 | 0.01 |  | slow_cold | 0 | 0.01 | met on the schematic |",
             "| spot noise at one all-pass input | at most 30 | 121.655 | nV/rtHz | tt | 121.655 | 121.655 | missed on the schematic (stretch) |"]
    (spec / "table.md").write_text("\n".join(table) + "\n")

    for corner, idd in zip(CORNERS, IDD_UA):
        osc = spec / "osc" / corner
        osc.mkdir(parents=True)
        (osc / "command.log").write_text(f"code = {TRIM[corner][0]}\nidd_ua = {idd}\nvce_max_v = 0.93\n")
    osc_raw(spec / "osc" / "tt" / "osc.raw")
    startup = spec / "startup" / "tt"
    startup.mkdir(parents=True)
    startup_raw(startup / "startup_ramp.raw")
    (startup / "startup.log").write_text("t0_ramp_us = 0\nt0_en_us = 40\n")

    phases, matches = ol_phases()
    (spec / "ol" / "tt").mkdir(parents=True)
    (spec / "ol" / "tt" / "command.log").write_text("op_gmin = 1e-12\nphase_err_deg = 0.0\namp_match_db = 0.0\n")
    for sample, (phase, match) in enumerate(zip(phases, matches), start=1):
        run = spec / "ol" / f"tt_sample_{sample}"
        run.mkdir(parents=True)
        (run / "ol.log").write_text("Note: ngspice log\n")
        (run / "command.log").write_text(f"op_gmin = 1e-12\nphase_err_deg = {phase:.9g}\namp_match_db = {match:.9g}\n"
                                         "f180_mhz = 1.03\nloop_gain_db = 2.09\n")

    noise = spec / "noise" / "tt"
    noise.mkdir(parents=True)
    shutil.copy(CASES / "noise_split_raw.txt", noise / "noise_split.raw")
    shutil.copy(CASES / "noise_core.spice", noise / "cells.spice")


WIDE_CONFIG = """kind = "models"

[[spec]]
name = "amplitude_n2"
figure = "osc_n2.amp_mvpp"
min = 85.0
max = 115.0
unit = "mVpp"
about = "n = 2: amplitude"

[[spec]]
name = "startup_ramp_n15"
figure = "startup_ramp_n15.cycles"
max = 150.0
unit = "cycles"
corners = ["tt"]
about = "n = 15: start-up in periods"

[[spec]]
name = "model_freq_wide"
figure = "wide_model.freq_err_pct"
min = -2.0
max = 2.0
unit = "%"
corners = ["tt"]
about = "the model against the closed loop at n = 2, 8 and 15"
""" + "".join(f"""
[[spec]]
name = "freq_trimmed_n{n}"
figure = "trim_n{n}.freq_err_pct"
min = -1.0
max = 1.0
unit = "%"
corners = ["tt"]
about = "n = {n}: frequency after the fine-code search"
""" for n in (2, 8, 15))

WIDE_TRIM = {2: (13, 0.249946), 8: (16, 0.99468), 15: (17, 1.87746)}
WIDE_RING = {2: 0.26053e6, 8: 1.02095e6, 15: 1.8328e6}
WIDE_ERROR = {2: 0.634, 8: 0.287, 15: -0.352}


def wide_sweep(n):
    """Model frequencies of the fine codes at coarse code n, the 1 MHz ring's at n = 8."""
    return [[code, 1.0e6 * n / 8 * (58 + code) / 74] for code in range(32)]


def wide_model_run(folder, coarse=range(1, 16)):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    rows = {}
    for n in (2, 8, 15):
        model_hz = wide_sweep(n)[16][1]
        rows[str(n)] = {"model_hz": model_hz, "ring_hz": model_hz / (1 + WIDE_ERROR[n] / 100),
                        "err_pct": WIDE_ERROR[n], "scaled_err_pct": 0.0}
    record = {"corner": "tt", "source": "model", "run": "make wide-model", "commit": "fedcba9",
              "freq_err_pct": WIDE_ERROR[2], "worst_n": 2, "rows": rows,
              "coarse": {str(n): {"sweep": wide_sweep(n), "amplitude_vpp": 0.1} for n in coarse}}
    (folder / "model_wide.json").write_text(json.dumps(record))


def wide_signoff_run(folder):
    spec = Path(folder) / "spec"
    spec.mkdir(parents=True, exist_ok=True)
    values = ["row,where,value,unit,netlist"]
    for corner, amplitude in zip(CORNERS, (94.4, 97.5, 93.9)):
        values += [f"amplitude_n2,{corner},{amplitude},mVpp,schematic", f"amplitude_n2,{corner},{amplitude + 0.1},mVpp,schematic"]
    values += ["startup_ramp_n15,tt,187.96,cycles,schematic", f"model_freq_wide,tt,{WIDE_ERROR[2]},%,schematic"]
    for n, (code, freq) in WIDE_TRIM.items():
        error = 100 * (freq / (n * 0.125) - 1)
        values.append(f"freq_trimmed_n{n},tt,{error:.9g},%,schematic")
        run = spec / f"trim_n{n}" / "tt"
        run.mkdir(parents=True)
        (run / "command.log").write_text(f"open loop code 16: f180 {freq} MHz\ncode = {code}\n"
                                         f"freq_mhz = {freq}\nfreq_err_pct = {error:.9g}\n")
    (spec / "values.csv").write_text("\n".join(values) + "\n")
    table = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |",
             "|---|---|---|---|---|---|---|---|",
             "| n = 2: amplitude | at least 85, at most 115 | 93.9 | mVpp | fast_hot | 93.9 | 97.6 | met on the schematic |",
             "| n = 15: start-up in periods | at most 150 | 187.96 | cycles | tt | 187.96 | 187.96 | missed on the schematic |",
             "| the model against the closed loop at n = 2, 8 and 15 | at least -2, at most 2 | 0.634 | % | tt | 0.634 | 0.634 | met on the schematic |"]
    table += [f"| n = {n}: frequency after the fine-code search | at least -1, at most 1 | 0 | % | tt | 0 | 0 | met on the schematic |"
              for n in (2, 8, 15)]
    (spec / "table.md").write_text("\n".join(table) + "\n")


def wide_arguments(folder):
    folder = Path(folder)
    wide_signoff_run(folder / "wide_run")
    wide_model_run(folder / "wide_model")
    (folder / "signoff").mkdir(exist_ok=True)
    (folder / "signoff" / "wide.toml").write_text(WIDE_CONFIG)
    return ["--wide-signoff", str(folder / "wide_run"), "--wide-model", str(folder / "wide_model"),
            "--wide-config", str(folder / "signoff" / "wide.toml"), "--wide-commit", "4567def"]


def layout_gds(path, width=1071.9, height=591.2):
    """A GDS whose one top cell holds two boxes that span WIDTH x HEIGHT um from (-5, 2) um."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tq_core")
    child = layout.create_cell("unit")
    child.shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, 10, 10))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(-5, 2))))
    top.shapes(layout.layer(8, 0)).insert(db.DBox(-5 + width - 20, 2 + height - 30, -5 + width, 2 + height))
    layout.write(str(path))


def project(folder):
    """Signoff runs, model records, limits and pending of a small project under FOLDER."""
    folder = Path(folder)
    signoff_run(folder / "signoff_run")
    model_run(folder / "model")
    (folder / "signoff").mkdir()
    (folder / "signoff" / "limits.toml").write_text(LIMITS)
    (folder / "signoff" / "config.toml").write_text(CONFIG)
    (folder / "pending").write_text("noise_stretch    the noise stretch row is missed\n"
                                    "datasheet        make datasheet is new\n")
    layout_gds(folder / "tq_core.gds")
    return ["datasheet", "--signoff", str(folder / "signoff_run"), "--model", str(folder / "model"),
            "--layout", str(folder / "tq_core.gds"),
            "--config", str(folder / "signoff" / "config.toml"), "--pending", str(folder / "pending"),
            "--commit", "0123abc", "--out", str(folder / "doc")] + wide_arguments(folder)
