"""Figures of the closed-loop benches, from the raw files their decks write.

Run by signoff after each deck run as `python3 -m tabby_quad.post BENCH`,
with SIGNOFF_DIR naming the run folder.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, netlist
from .measure import MeasureError
from .rawfile import read_raw

START_FRACTION = 0.9  # bias current at t = 0 against its final value


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def log_value(folder, name):
    log = folder / "run.log"
    if not log.exists():
        raise MeasureError(f"{log} is missing")
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log.read_text(errors="replace"), re.M)
    if not found:
        raise MeasureError(f"{name} is not in {log}")
    try:
        return float(found[-1])
    except ValueError as error:
        raise MeasureError(f"{name} = {found[-1]} is not a number") from error


def vector(vectors, name):
    key = name.lower()
    if key not in vectors:
        raise MeasureError(f"vector {name} is not in the raw file")
    return np.real(vectors[key])


def supply_current(vectors, source="vdd"):
    for key in (f"i({source})", f"{source}#branch"):
        if key in vectors:
            return -np.real(vectors[key])
    raise MeasureError(f"no current of source {source} in the raw file")


def deck_text(folder):
    deck = folder / "run.sp"
    if not deck.exists():
        raise MeasureError(f"{deck} is missing")
    text = deck.read_text(errors="replace")
    for match in re.finditer(r"^\s*\.include\s+(\S+)", text, re.M | re.I):
        path = Path(match.group(1).strip("'\""))
        path = path if path.is_absolute() else folder / path
        if path.exists() and path.suffix in (".spice", ".sp", ".cir"):
            text += "\n" + path.read_text(errors="replace")
    return text


def vce_max(folder, vectors, top="tq_top", instance="xdut", bindings=None):
    subcircuits = netlist.parse_subcircuits(deck_text(folder))
    devices = netlist.npn_devices(subcircuits, top, instance)
    if bindings is None:
        bindings = {p: ("0" if p == "vss" else p) for p in subcircuits[top][0]}
    devices = netlist.bind_ports(devices, bindings)
    if not devices:
        raise MeasureError(f"no npn13G2 under {instance}")
    worst = -np.inf
    for _, collector, emitter in devices:
        vc = 0.0 if collector == "0" else vector(vectors, f"v({collector})")
        ve = 0.0 if emitter == "0" else vector(vectors, f"v({emitter})")
        worst = max(worst, float(np.max(vc - ve)))
    return worst, len(devices)


def check_started(folder, idd_final):
    idd_start = log_value(folder, "idd_start_ua")
    if idd_start < START_FRACTION * idd_final:
        raise MeasureError(f"supply current at t = 0 is {idd_start:.1f} uA, "
                           f"below {START_FRACTION:.0%} of its final {idd_final:.1f} uA")


# BENCHES

def osc(folder):
    vectors = read_raw(folder / "osc.raw")
    t = vector(vectors, "time")
    vi = vector(vectors, "v(ip)") - vector(vectors, "v(in)")
    vq = vector(vectors, "v(qp)") - vector(vectors, "v(qn)")
    fit = measure.fit_quadrature(t, vi, vq, cycles=50)
    window = t >= t[-1] - fit.cycles / fit.freq_hz
    idd = float(np.mean(supply_current(vectors, "vsup")[window])) * 1e6
    check_started(folder, idd)
    vce, _ = vce_max(folder, vectors)
    figures = [
        ("phase_err_deg", fit.phase_err_deg),
        ("amp_mvpp", fit.i.amp_pp * 1e3),
        ("amp_mvpp", fit.q.amp_pp * 1e3),
        ("thd_pct", fit.i.thd_pct),
        ("thd_pct", fit.q.thd_pct),
        ("freq_mhz", fit.freq_hz * 1e-6),
        ("idd_ua", idd),
        ("vce_max_v", vce),
    ]
    return figures


ENVELOPE_CYCLES = 5  # envelope averaged over this many cycles, well inside the loop's settling


def startup_time(t, vi, vq, t0, final_cycles=20):
    """Later of I and Q to reach and stay within 5 % of the final amplitude.

    The per-cycle envelope is averaged over ENVELOPE_CYCLES cycles first, because
    the bench's seeded noise moves single cycles by a few percent.
    """
    times = []
    for v in (vi, vq):
        centres, pp = measure.cycle_envelope(t, v)
        if pp.size < final_cycles + ENVELOPE_CYCLES:
            raise MeasureError("too few cycles to judge the start-up")
        smooth = measure.running_mean(pp, ENVELOPE_CYCLES)
        at = measure.running_mean(centres, ENVELOPE_CYCLES)
        final = float(np.mean(pp[-final_cycles:]))
        times.append(measure.settle_time(at, smooth, final, 0.05, t0))
    return measure.latest(times)


def startup(folder):
    figures = []
    for case in ("ramp", "en"):
        vectors = read_raw(folder / f"startup_{case}.raw")
        t = vector(vectors, "time")
        vi = vector(vectors, "v(ip)") - vector(vectors, "v(in)")
        vq = vector(vectors, "v(qp)") - vector(vectors, "v(qn)")
        t0 = log_value(folder, f"t0_{case}_us") * 1e-6
        figures.append(("time_us", startup_time(t, vi, vq, t0) * 1e6))
    return figures


def agc(folder):
    vectors = read_raw(folder / "agc.raw")
    t = vector(vectors, "time")
    vi = vector(vectors, "v(ip)") - vector(vectors, "v(in)")
    t_step = log_value(folder, "t_step_us") * 1e-6
    centres, pp = measure.cycle_envelope(t, vi)
    before = (centres < t_step) & (centres > t_step - 20e-6)
    after = centres > t_step
    if before.sum() < 5 or after.sum() < 30:
        raise MeasureError("too few cycles around the supply step")
    ripple = float(np.max(np.abs(pp[before] - np.mean(pp[before]))))
    final = float(np.mean(pp[after][-20:]))
    ratio = measure.decay_ratio(centres[after], pp[after], final, floor=1.5 * ripple)
    return [("decay_ratio", ratio)]


def stage_responses(folder):
    """H1 from I to Q and H2 from Q to I (the crossing included), with their frequencies."""
    run_i = read_raw(folder / "ol_i.raw")
    run_q = read_raw(folder / "ol_q.raw")
    f = np.real(run_i["frequency"])
    if f.shape != np.real(run_q["frequency"]).shape:
        raise MeasureError("the two open-loop sweeps differ")
    vi = run_i["v(xdut.a)"] - run_i["v(xdut.b)"]
    vq = run_i["v(xdut.m)"] - run_i["v(xdut.n)"]
    h1 = vq / vi
    vi = run_q["v(xdut.a)"] - run_q["v(xdut.b)"]
    vq = run_q["v(xdut.m)"] - run_q["v(xdut.n)"]
    h2 = -vi / vq
    return f, h1, h2


def f180(f, h1, h2):
    """Frequency where the two stages sum to -180 degrees, with both phases there."""
    phase1 = np.degrees(np.unwrap(np.angle(h1)))
    phase2 = np.degrees(np.unwrap(np.angle(h2)))
    total = phase1 + phase2
    total -= 360.0 * np.round((total[np.argmin(np.abs(f - 1e6))] + 180.0) / 360.0)
    k = np.nonzero(np.diff(np.sign(total + 180.0)))[0]
    if k.size != 1:
        raise MeasureError(f"{k.size} crossings of -180 degrees in the sweep")
    k = int(k[0])
    frac = (-180.0 - total[k]) / (total[k + 1] - total[k])
    freq = f[k] + frac * (f[k + 1] - f[k])

    def at(values):
        return values[k] + frac * (values[k + 1] - values[k])

    return freq, at(phase1), at(phase2), at(20 * np.log10(np.abs(h1))), at(20 * np.log10(np.abs(h2)))


def ol(folder):
    freq, phase1, phase2, db1, db2 = f180(*stage_responses(folder))
    if db1 + db2 < -6.0:
        raise MeasureError(f"loop gain {db1 + db2:.1f} dB at f180: the operating point has no gain")
    return [
        ("phase_err_deg", 0.5 * (phase2 - phase1)),
        ("amp_match_db", 0.5 * (db2 - db1)),
        ("f180_mhz", freq * 1e-6),
        ("loop_gain_db", db1 + db2),
    ]


BENCHES = {"osc": osc, "startup": startup, "agc": agc, "ol": ol}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m tabby_quad.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](run_dir())
    except MeasureError as error:
        print(f"error: {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
