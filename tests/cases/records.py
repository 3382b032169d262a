"""Raw files and run folders with known answers for the post and ring tests."""

from pathlib import Path

import numpy as np

import quadrature


def write_raw(path, vectors, binary=True, plotname="Transient Analysis"):
    """An ngspice raw file of real or complex vectors, the first being the scale."""
    names = list(vectors)
    columns = [np.asarray(vectors[name]) for name in names]
    complex_data = any(np.iscomplexobj(c) for c in columns)
    points = columns[0].size
    kind = {"time": "time", "frequency": "frequency"}
    lines = [
        "Title: test record",
        "Date: none",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if complex_data else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    for k, name in enumerate(names):
        lines.append(f"\t{k}\t{name}\t{kind.get(name, 'voltage')}")
    header = "\n".join(lines) + "\n"
    if binary:
        table = np.column_stack([c.astype(complex if complex_data else float) for c in columns])
        if complex_data:
            table = np.column_stack([table.real, table.imag]).reshape(points, 2, -1).transpose(0, 2, 1)
        data = np.ascontiguousarray(table, dtype="<f8").tobytes()
        Path(path).write_bytes((header + "Binary:\n").encode() + data)
        return
    rows = []
    for point in range(points):
        values = []
        for c in columns:
            v = c[point]
            values.append(f"{v.real:.15e},{v.imag:.15e}" if complex_data else f"{v:.15e}")
        rows.append(f" {point}\t" + "\n\t".join(values))
    Path(path).write_text(header + "Values:\n" + "\n".join(rows) + "\n")


# OPEN LOOP

def allpass(f, tau, gain=1.0):
    s = 2j * np.pi * f
    return gain * (1 - s * tau) / (1 + s * tau)


def tau_for(phase_deg, freq=1e6):
    """tau of a first-order all-pass with this phase at freq."""
    return np.tan(np.radians(-phase_deg) / 2) / (2 * np.pi * freq)


def buffer(f, gain, lag_deg):
    """An output buffer as one pole, of this gain and lag at 1 MHz."""
    lag = np.radians(lag_deg)
    return gain / np.cos(lag) / (1 + 1j * (f / 1e6) * np.tan(lag))


def ol_runs(folder, phase1_deg=-90.0, phase2_deg=-90.0, gain1=2.0, gain2=2.0, flip=False,
            buffer_i=(0.998, 3.3), buffer_q=(0.998, 3.3), pins=("ip", "in", "qp", "qn")):
    """The two sweeps of the ol bench for stages of these phases at 1 MHz.

    Stage 1 takes I to Q, stage 2 takes Q back to I through the crossing, so
    the I pair of the second sweep carries minus stage 2's response. The pins
    follow each ring node pair through a buffer of (gain, lag in degrees) at
    1 MHz; pins names the four pin vectors as written.
    """
    f = np.linspace(0.5e6, 1.7e6, 241)
    h1 = allpass(f, tau_for(phase1_deg), gain1)
    h2 = allpass(f, tau_for(phase2_deg), gain2)
    b_i, b_q = buffer(f, *buffer_i), buffer(f, *buffer_q)
    crossing = 1.0 if flip else -1.0

    def with_pins(vectors, ring_i, ring_q):
        for name, value in zip(pins, (0.5 * b_i * ring_i, -0.5 * b_i * ring_i,
                                      0.5 * b_q * ring_q, -0.5 * b_q * ring_q)):
            vectors[f"v({name})"] = value
        return vectors

    vi = 1e-3 * np.exp(0.3j) * np.ones_like(f)
    write_raw(Path(folder) / "ol_i.raw", with_pins({
        "frequency": f + 0j,
        "v(xdut.a)": 1.0 + 0.5 * vi, "v(xdut.b)": 1.0 - 0.5 * vi,
        "v(xdut.m)": 0.5 * h1 * vi, "v(xdut.n)": -0.5 * h1 * vi,
    }, vi, h1 * vi), binary=False, plotname="AC Analysis")
    vq = 1e-3 * np.exp(-1.1j) * np.ones_like(f)
    write_raw(Path(folder) / "ol_q.raw", with_pins({
        "frequency": f + 0j,
        "v(xdut.a)": 0.5 * crossing * h2 * vq, "v(xdut.b)": -0.5 * crossing * h2 * vq,
        "v(xdut.m)": 0.5 * vq, "v(xdut.n)": -0.5 * vq,
    }, crossing * h2 * vq, vq), binary=False, plotname="AC Analysis")
    (Path(folder) / "run.log").write_text("Note: Dynamic gmin stepping completed\n")


# CLOSED LOOP

OSC_DECK = """* osc test deck
.include cells.spice
Xdut vdd 0 en ip in qp qn tq_top
.control
tran 10n 60u
.endc
.end
"""

OSC_CELLS = """.subckt pair vdd vss c e
Xq1 c vdd e vss npn13G2 Nx=1 selft=0
.ends pair
.subckt tq_top vdd vss en ip in qp qn
Xq0 vdd en tail vss npn13G2 Nx=1 $ the enable device
Xp1 vdd vss ip e1 pair
Xp2 vdd vss qp e2 pair
Xr1 tail vss vss rppd w=1u l=10u
.ends tq_top
"""


def osc_run(folder, case="lead_0p3", vce=(1.2, 0.9), idd_ua=240.0, idd_start_ua=236.0, swap=False):
    """An osc run folder: a 60-cycle quadrature record, its deck and its log.

    The two probed pairs hold a constant V_CE of vce[0] (I side) and vce[1] (Q side),
    the enable device 0.5 V.
    """
    folder = Path(folder)
    t, vi, vq = quadrature.record(case)
    if swap:
        vi, vq = vq, vi
    ones = np.ones_like(t)
    vectors = {
        "time": t,
        "v(ip)": 1.4 + 0.5 * vi, "v(in)": 1.4 - 0.5 * vi,
        "v(qp)": 1.4 + 0.5 * vq, "v(qn)": 1.4 - 0.5 * vq,
        "i(vsup)": -idd_ua * 1e-6 * ones,
        "v(vdd)": 3.3 * ones, "v(en)": 3.3 * ones, "v(xdut.tail)": 2.8 * ones,
        "v(xdut.e1)": 1.4 + 0.5 * vi - vce[0], "v(xdut.e2)": 1.4 + 0.5 * vq - vce[1],
    }
    write_raw(folder / "osc.raw", vectors)
    (folder / "run.sp").write_text(OSC_DECK)
    (folder / "cells.spice").write_text(OSC_CELLS)
    (folder / "run.log").write_text(f"idd_start_ua = {idd_start_ua}\nsaved_points = {t.size}\n")
    return folder


def agc_envelope(ratio=0.2, sign=1.0, t_step=100e-6, final_pp=0.1, step_pp=0.01, scale=1.0,
                 settling_pp=0.0, edge_pp=0.0):
    """A 1 MHz ring whose envelope rings as a damped sine after t_step.

    Successive opposite excursions of the envelope shrink by ratio. scale stretches
    every time of the record (t_step too) and divides every frequency. settling_pp
    adds a straight fall of that size over the 40 us ahead of the step, and edge_pp
    a jump of the envelope during the 1 us supply edge alone.
    """
    freq = 1e6 / scale
    omega = 2 * np.pi * 25e3 / scale
    tau = np.pi / (omega * np.log(1 / ratio)) if ratio > 0 else 2e-6 * scale
    rng = np.random.default_rng(3)
    steps = rng.uniform(0.5, 1.0, size=30000) * 10e-9 * scale
    t = 60e-6 * scale + np.concatenate([[0.0], np.cumsum(steps)])
    t = t[t <= 200e-6 * scale]
    t_step *= scale
    after = np.clip(t - t_step, 0, None)
    if ratio > 0:
        swing = sign * step_pp * np.exp(-after / tau) * np.sin(omega * after)
    else:
        swing = sign * step_pp * (np.exp(-after / tau) - np.exp(-after / (4 * tau)))
    pp = final_pp + swing
    pp += settling_pp * np.clip((t_step - t) / (40e-6 * scale), 0, 1)
    pp += edge_pp * ((t >= t_step) & (t < t_step + 1e-6))
    vi = 0.5 * pp * np.cos(2 * np.pi * freq * t)
    return {"time": t, "v(ip)": 1.4 + 0.5 * vi, "v(in)": 1.4 - 0.5 * vi}


def agc_run(folder, ratio=0.2, sign=1.0, t_step=100e-6, down=None, scale=1.0, **envelope):
    """An agc run folder: the supply step up, and the step down with the opposite sign.

    down holds the settings of the step down that differ from those of the step up.
    """
    folder = Path(folder)
    up = dict(envelope, ratio=ratio, sign=sign, t_step=t_step, scale=scale)
    write_raw(folder / "agc_up.raw", agc_envelope(**up))
    write_raw(folder / "agc_down.raw", agc_envelope(**dict(up, sign=-sign, **(down or {}))))
    (folder / "run.log").write_text(f"t_step_us = {t_step * scale * 1e6:g}\n")
    return folder


def startup_run(folder, tau_ramp=8e-6, tau_en=6e-6, t_en=40e-6, running_before_en=False):
    """A startup run folder: both cases grow as 1 - exp(-t / tau) from their start."""
    folder = Path(folder)
    freq = 1e6
    t = np.linspace(0, 200e-6, 20001)
    w = 2 * np.pi * freq
    noise = 1e-4 * np.random.default_rng(5).standard_normal(t.size)
    for case, t0, tau in (("ramp", 0.0, tau_ramp), ("en", t_en, tau_en)):
        grow = np.where(t > t0, 1 - np.exp(-(t - t0) / tau), 0.0)
        if case == "en" and running_before_en:
            grow = np.ones_like(t)
        vi = 0.05 * grow * np.cos(w * t)
        vq = 0.05 * grow * np.sin(w * t)
        ring = 5 * vi + noise
        write_raw(folder / f"startup_{case}.raw", {
            "time": t,
            "v(ip)": 1.4 + 0.5 * vi, "v(in)": 1.4 - 0.5 * vi,
            "v(qp)": 1.4 + 0.5 * vq, "v(qn)": 1.4 - 0.5 * vq,
            "v(xdut.a)": 2.1 + 0.5 * ring, "v(xdut.b)": 2.1 - 0.5 * ring,
        })
    (folder / "run.log").write_text(f"t0_ramp_us = 0\nt0_en_us = {t_en * 1e6:g}\n")
    return folder


def ol_stage_runs(folder, tau1, tau2, attenuation=0.2, gains=(5.7, 5.7), delay=5e-9, theta=-0.02):
    """The ol bench's two sweeps with each stage's all-pass output (g, f) recorded too.

    Each all-pass carries the attenuation and half the delay, each gain stage a flat
    phase THETA and the other half; the crossing sits in stage 2's gain stage.
    """
    f = np.linspace(0.5e6, 1.7e6, 241)
    s = 2j * np.pi * f
    excess = np.exp(-s * delay / 2)
    apf = [attenuation * (1 - s * tau) / (1 + s * tau) * excess for tau in (tau1, tau2)]
    amp = [gain * np.exp(1j * theta) * excess for gain in gains]
    vi = 1e-3 * np.exp(0.3j) * np.ones_like(f)
    out1 = apf[0] * vi
    write_raw(Path(folder) / "ol_i.raw", {
        "frequency": f + 0j,
        "v(xdut.a)": 1.0 + 0.5 * vi, "v(xdut.b)": 1.0 - 0.5 * vi,
        "v(xdut.g1)": 0.5 * out1, "v(xdut.f1)": -0.5 * out1,
        "v(xdut.m)": 0.5 * amp[0] * out1, "v(xdut.n)": -0.5 * amp[0] * out1,
    }, binary=False, plotname="AC Analysis")
    vq = 1e-3 * np.exp(-1.1j) * np.ones_like(f)
    out2 = apf[1] * vq
    write_raw(Path(folder) / "ol_q.raw", {
        "frequency": f + 0j,
        "v(xdut.m)": 0.5 * vq, "v(xdut.n)": -0.5 * vq,
        "v(xdut.g2)": 0.5 * out2, "v(xdut.f2)": -0.5 * out2,
        "v(xdut.a)": -0.5 * amp[1] * out2, "v(xdut.b)": 0.5 * amp[1] * out2,
    }, binary=False, plotname="AC Analysis")


def agc_loop_gain(f, gain=200.0, dominant_hz=1e3, envelope_hz=20e3, zero_hz=60e3, pole_hz=450e3):
    """An amplitude loop: a dominant pole, the envelope's pole, the filter zero and the ig node pole."""
    s = 1j * np.asarray(f, dtype=float)
    return gain * (1 + s / zero_hz) / ((1 + s / dominant_hz) * (1 + s / envelope_hz) * (1 + s / pole_hz))


def agc_probe_record(freqs, stop=520e-6, amplitude=10e-3, **loop):
    """Time, x and y of a loop broken by a series source of tones, v(y) - v(x) = sum of tones.

    Both sides also carry the ring's detector ripple at 4 MHz and a slow settling drift.
    """
    rng = np.random.default_rng(7)
    t = np.concatenate([[0.0], np.cumsum(rng.uniform(0.5, 1.0, size=int(stop / 5e-9)) * 10e-9)])
    t = t[t <= stop]
    common = 0.8 + 0.02 * np.exp(-t / 40e-6) + 2e-3 * np.cos(2 * np.pi * 4e6 * t)
    x, y = common.copy(), common.copy()
    for f in freqs:
        loop_gain = agc_loop_gain(f, **loop)
        tone_y = amplitude / (1 + loop_gain)
        tone_x = -loop_gain * tone_y
        phasor = np.exp(2j * np.pi * f * t)
        x += np.real(tone_x * phasor)
        y += np.real(tone_y * phasor)
    return t, x, y


WIDE_OSC_DECK = OSC_DECK.replace("tq_top", "tq_wtop")

WIDE_OSC_CELLS = """.subckt gain vdd vss inp inn
Xq1a c1 inp e vss npn13G2 Nx=1 selft=0
Xq1b c1 inp e vss npn13G2 Nx=1 selft=0
Xq2a c2 inn e vss npn13G2 Nx=1 selft=0
Xre e vss vss rppd w=1u l=10u
.ends gain
.subckt tq_wtop vdd vss en ip in qp qn
Xq0 vdd en tail vss npn13G2 Nx=1 $ not a gain pair
Xgain1 vdd vss ip in gain
Xgain2 vdd vss qp qn gain
Xr1 tail vss vss rppd w=1u l=10u
.ends tq_wtop
"""


def wide_osc_run(folder, pairs=None, dip=0.2, case="lead_0p3"):
    """An osc run folder of a ring with two gain stages, each pair side held at a V_CE.

    pairs maps "1.q1", "1.q2", "2.q1", "2.q2" (stage, side) to a V_CE (0.6 V unless
    given). Every side dips to DIP during the first two cycles, ahead of the fit.
    """
    folder = Path(folder)
    vce = {"1.q1": 0.6, "1.q2": 0.6, "2.q1": 0.6, "2.q2": 0.6, **(pairs or {})}
    t, vi, vq = quadrature.record(case)
    ones = np.ones_like(t)
    early = t < 2e-6
    vectors = {
        "time": t,
        "v(ip)": 1.4 + 0.5 * vi, "v(in)": 1.4 - 0.5 * vi,
        "v(qp)": 1.4 + 0.5 * vq, "v(qn)": 1.4 - 0.5 * vq,
        "i(vsup)": -240e-6 * ones,
        "v(vdd)": 3.3 * ones, "v(en)": 3.3 * ones, "v(xdut.tail)": 3.2 * ones,
    }
    for stage in (1, 2):
        emitter = 0.9 + 0.01 * np.sin(2e6 * np.pi * t)
        vectors[f"v(xdut.xgain{stage}.e)"] = emitter
        for side in (1, 2):
            vectors[f"v(xdut.xgain{stage}.c{side})"] = emitter + np.where(early, dip, vce[f"{stage}.q{side}"])
    write_raw(folder / "osc.raw", vectors)
    (folder / "run.sp").write_text(WIDE_OSC_DECK)
    (folder / "cells.spice").write_text(WIDE_OSC_CELLS)
    (folder / "run.log").write_text(f"idd_start_ua = 236\nsaved_points = {t.size}\n")
    return folder
