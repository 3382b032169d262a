"""Figures of the closed-loop benches, from the raw files their decks write.

`python3 -m tabby_quad.post BENCH` reads the run of a plain deck in SIGNOFF_DIR
(run.sp, run.log and the raw files). The ring command benches call the same
functions on the decks they run themselves.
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
OFF_FRACTION = 0.1    # ring amplitude just before en rises, against the final amplitude
OFF_CYCLES = 5        # cycles ahead of the en edge in which the ring must be off
OP_FALLBACK = re.compile(r"^\s*Note: Transient op started", re.M)


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def log_value(log, name):
    log = Path(log)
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


def deck_text(deck):
    """The deck with the SPICE files it includes (not the kit's libraries)."""
    deck = Path(deck)
    if not deck.exists():
        raise MeasureError(f"{deck} is missing")
    text = deck.read_text(errors="replace")
    for match in re.finditer(r"^\s*\.include\s+(\S+)", text, re.M | re.I):
        path = Path(match.group(1).strip("'\""))
        path = path if path.is_absolute() else deck.parent / path
        if path.suffix in (".spice", ".sp", ".cir"):
            if not path.exists():
                raise MeasureError(f"{deck} includes {path}, which is missing")
            text += "\n" + path.read_text(errors="replace")
    return text


def npn_vce(deck, vectors, top="tq_top", instance="xdut", bindings=None):
    """V_CE over the record of every npn13G2 under INSTANCE, by the device's path."""
    text = deck_text(deck)
    subcircuits = netlist.parse_subcircuits(text)
    devices = netlist.npn_devices(subcircuits, top, instance)
    expected = netlist.npn_count(text, top)
    if len(devices) != expected:
        raise MeasureError(f"the probe found {len(devices)} npn13G2 under {top}, the netlist has {expected}")
    if not devices:
        raise MeasureError(f"no npn13G2 under {instance}")
    if bindings is None:
        bindings = {p: ("0" if p == "vss" else p) for p in subcircuits[top][0]}
    vce = {}
    for path, collector, emitter in netlist.bind_ports(devices, bindings):
        vc = 0.0 if collector == "0" else vector(vectors, f"v({collector})")
        ve = 0.0 if emitter == "0" else vector(vectors, f"v({emitter})")
        vce[path] = vc - ve + np.zeros_like(vector(vectors, "time"))
    return vce


def vce_max(deck, vectors, top="tq_top", instance="xdut", bindings=None):
    """Largest V_CE of any npn13G2 under INSTANCE over the record, and the device count."""
    vce = npn_vce(deck, vectors, top, instance, bindings)
    return max(float(np.max(v)) for v in vce.values()), len(vce)


# The gain stages' pairs, each side of each stage a group of unit devices
GAIN_PAIRS = ("xdut.xgain1.xq1", "xdut.xgain1.xq2", "xdut.xgain2.xq1", "xdut.xgain2.xq2")


def vce_min(vce, groups, keep):
    """Lowest V_CE over the samples KEEP of the devices whose path starts with one of GROUPS.

    Every group must hold a device, so a renamed or missing device fails the probe.
    """
    if not np.any(keep):
        raise MeasureError("no sample in the window")
    worst = np.inf
    for group in groups:
        found = [v for path, v in vce.items() if path.startswith(group)]
        if not found:
            raise MeasureError(f"no npn13G2 under {group}")
        worst = min(worst, *(float(np.min(v[keep])) for v in found))
    return worst


def check_operating_point(log):
    """Raise when ngspice fell back to a transient operating point.

    The fallback can settle a self-biased cell or the servos in a wrong state,
    and the AC runs from it then give a plausible but wrong response.
    """
    log = Path(log)
    if not log.exists():
        raise MeasureError(f"{log} is missing")
    if OP_FALLBACK.search(log.read_text(errors="replace")):
        raise MeasureError(f"the operating point of {log} fell back to a transient one")


def check_started(log, idd_final):
    idd_start = log_value(log, "idd_start_ua")
    if idd_start < START_FRACTION * idd_final:
        raise MeasureError(f"supply current at t = 0 is {idd_start:.1f} uA, "
                           f"below {START_FRACTION:.0%} of its final {idd_final:.1f} uA")


def fundamental_pp(t, v, freq, start, stop):
    """Peak-to-peak of the component of v at freq between start and stop."""
    keep = (t >= start) & (t < stop)
    if keep.sum() < 8 * (stop - start) * freq:
        raise MeasureError(f"fewer than 8 points a cycle from {start * 1e6:.1f} to {stop * 1e6:.1f} us")
    tw = t[keep]
    w = 2 * np.pi * freq
    design = np.column_stack([np.ones_like(tw), np.cos(w * tw), np.sin(w * tw)])
    c, *_ = np.linalg.lstsq(design, v[keep], rcond=None)
    return 2.0 * float(np.hypot(c[1], c[2]))


def check_off_before(t, v, t_edge, final_cycles=20):
    """Raise unless the ring is off over the cycles just ahead of the en edge."""
    t, (v,) = measure.check_record(t, v)
    centres, pp = measure.cycle_envelope(t[t > t_edge], v[t > t_edge])
    if pp.size < final_cycles + 1:
        raise MeasureError("too few cycles after the en edge")
    final = float(np.mean(pp[-final_cycles:]))
    freq = (final_cycles - 1) / (centres[-1] - centres[-final_cycles])
    before = fundamental_pp(t, v, freq, t_edge - OFF_CYCLES / freq, t_edge)
    print(f"ring before en: {before * 1e3:.3f} mVpp against {final * 1e3:.1f} mVpp settled",
          file=sys.stderr)
    if before > OFF_FRACTION * final:
        raise MeasureError(f"the ring runs at {before * 1e3:.1f} mVpp before en rises "
                           f"({final * 1e3:.1f} mVpp settled)")
    return before


# BENCHES

def osc(folder, log="run.log", deck="run.sp", top="tq_top", gain_pairs=False):
    """Figures of the settled ring; gain_pairs adds the lowest V_CE of the gain pairs over the fit."""
    folder = Path(folder)
    vectors = read_raw(folder / "osc.raw")
    t = vector(vectors, "time")
    vi = vector(vectors, "v(ip)") - vector(vectors, "v(in)")
    vq = vector(vectors, "v(qp)") - vector(vectors, "v(qn)")
    fit = measure.fit_quadrature(t, vi, vq, cycles=50)
    window = t >= t[-1] - fit.cycles / fit.freq_hz
    idd = float(np.mean(supply_current(vectors, "vsup")[window])) * 1e6
    check_started(folder / log, idd)
    vce = npn_vce(folder / deck, vectors, top)
    figures = [
        ("phase_err_deg", fit.phase_err_deg),
        ("amp_mvpp", fit.i.amp_pp * 1e3),
        ("amp_mvpp", fit.q.amp_pp * 1e3),
        ("thd_pct", fit.i.thd_pct),
        ("thd_pct", fit.q.thd_pct),
        ("freq_mhz", fit.freq_hz * 1e-6),
        ("idd_ua", idd),
        ("vce_max_v", max(float(np.max(v)) for v in vce.values())),
    ]
    if gain_pairs:
        figures.append(("pair_vce_min_v", vce_min(vce, GAIN_PAIRS, window)))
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


def startup_case(folder, case, log="run.log"):
    """Start-up time of one case, ramp or en, from startup_CASE.raw and its start t0_CASE_us."""
    folder = Path(folder)
    vectors = read_raw(folder / f"startup_{case}.raw")
    t = vector(vectors, "time")
    vi = vector(vectors, "v(ip)") - vector(vectors, "v(in)")
    vq = vector(vectors, "v(qp)") - vector(vectors, "v(qn)")
    t0 = log_value(folder / log, f"t0_{case}_us") * 1e-6
    if case == "en":
        check_off_before(t, vector(vectors, "v(xdut.a)") - vector(vectors, "v(xdut.b)"), t0)
    return startup_time(t, vi, vq, t0)


def startup(folder, log="run.log", deck="run.sp"):
    return [("time_us", startup_case(folder, case, log) * 1e6) for case in ("ramp", "en")]


AGC_LEAST = 0.005  # of the final amplitude: a later envelope excursion below this counts as none


SUPPLY_EDGE = 1e-6  # rise and fall time of the agc decks' supply step


def envelope_decay(t, vi, t_step, period=1e-6):
    """Decay ratio of the envelope of vi after a supply step at t_step, the ring near PERIOD.

    Cycles that overlap the supply edge are left out, because at a period near the
    edge's length one cycle's fit reads the edge itself as an envelope lobe. The
    ripple ahead of the step is taken about a straight line through the envelope,
    so that an envelope still settling there does not raise the floor.
    """
    centres, pp = measure.cycle_envelope(t, vi)
    before = (centres < t_step - period / 2) & (centres > t_step - 20 * period)
    after = centres > t_step + SUPPLY_EDGE + period / 2
    if before.sum() < 5 or after.sum() < 30:
        raise MeasureError("too few cycles around the supply step")
    trend = np.polyval(np.polyfit(centres[before], pp[before], 1), centres[before])
    ripple = float(np.max(np.abs(pp[before] - trend)))
    final = float(np.mean(pp[after][-20:]))
    return measure.decay_ratio(centres[after], pp[after], final, floor=1.5 * ripple,
                               least=AGC_LEAST * final)


def agc(folder, log="run.log", deck="run.sp", period=1e-6):
    """The worse decay ratio of the supply stepped up and stepped down."""
    folder = Path(folder)
    t_step = log_value(folder / log, "t_step_us") * 1e-6
    figures = []
    for direction in ("up", "down"):
        vectors = read_raw(folder / f"agc_{direction}.raw")
        t = vector(vectors, "time")
        vi = vector(vectors, "v(ip)") - vector(vectors, "v(in)")
        figures.append((f"decay_{direction}", envelope_decay(t, vi, t_step, period)))
    return [("decay_ratio", max(value for _, value in figures))] + figures


def stage_responses(folder):
    """H1 from I to Q and H2 from Q to I (the crossing included), with their frequencies."""
    folder = Path(folder)
    run_i = read_raw(folder / "ol_i.raw")
    run_q = read_raw(folder / "ol_q.raw")
    f = vector(run_i, "frequency")
    if f.shape != vector(run_q, "frequency").shape or not np.allclose(f, vector(run_q, "frequency")):
        raise MeasureError("the two open-loop sweeps differ")
    names = ("v(xdut.a)", "v(xdut.b)", "v(xdut.m)", "v(xdut.n)")
    for run in (run_i, run_q):
        for name in names:
            if name not in run:
                raise MeasureError(f"vector {name} is not in the open-loop raw file")
    vi = run_i["v(xdut.a)"] - run_i["v(xdut.b)"]
    vq = run_i["v(xdut.m)"] - run_i["v(xdut.n)"]
    h1 = vq / vi
    vi = run_q["v(xdut.a)"] - run_q["v(xdut.b)"]
    vq = run_q["v(xdut.m)"] - run_q["v(xdut.n)"]
    h2 = -vi / vq
    return f, h1, h2


def f180(f, h1, h2, centre_hz=1e6):
    """Frequency where the two stages sum to -180 degrees, with both phases there.

    The sum is unwrapped so that it lies within 180 degrees of -180 at centre_hz.
    """
    phase1 = np.degrees(np.unwrap(np.angle(h1)))
    phase2 = np.degrees(np.unwrap(np.angle(h2)))
    total = phase1 + phase2
    total -= 360.0 * np.round((total[np.argmin(np.abs(f - centre_hz))] + 180.0) / 360.0)
    k = np.nonzero(np.diff(np.sign(total + 180.0)))[0]
    if k.size != 1:
        raise MeasureError(f"{k.size} crossings of -180 degrees in the sweep")
    k = int(k[0])
    frac = (-180.0 - total[k]) / (total[k + 1] - total[k])
    freq = f[k] + frac * (f[k + 1] - f[k])

    def at(values):
        return values[k] + frac * (values[k + 1] - values[k])

    return freq, at(phase1), at(phase2), at(20 * np.log10(np.abs(h1))), at(20 * np.log10(np.abs(h2)))


PIN_GAIN = (0.5, 1.5)  # pin over ring node pair, outside which the buffers do not follow
SKEW_LIMIT_DEG = 45.0  # I against Q buffer phase, beyond which the angles could wrap


def pin_pairs(run, name):
    """I and Q pin pairs of one open-loop sweep, each checked against its ring node pair."""
    for vector_name in ("v(ip)", "v(in)", "v(qp)", "v(qn)"):
        if vector_name not in run:
            raise MeasureError(f"vector {vector_name} is not in {name}")
    pins = (run["v(ip)"] - run["v(in)"], run["v(qp)"] - run["v(qn)"])
    nodes = (run["v(xdut.a)"] - run["v(xdut.b)"], run["v(xdut.m)"] - run["v(xdut.n)"])
    for pin, node in zip(pins, nodes):
        gain = np.abs(pin / node)
        if gain.min() < PIN_GAIN[0] or gain.max() > PIN_GAIN[1]:
            raise MeasureError(f"the pins of {name} do not follow the ring nodes "
                               f"(gain {gain.min():.3g} to {gain.max():.3g})")
    return pins


def buffer_skew(folder, h1, h2):
    """Q buffer over I buffer, once from each sweep.

    The pins of the I sweep give H1 times the skew and those of the Q sweep
    H2 over it, the same two runs that give the ring-node figures.
    """
    folder = Path(folder)
    pin_i, pin_q = pin_pairs(read_raw(folder / "ol_i.raw"), "ol_i.raw")
    from_i = (pin_q / pin_i) / h1
    pin_i, pin_q = pin_pairs(read_raw(folder / "ol_q.raw"), "ol_q.raw")
    from_q = h2 / (-pin_i / pin_q)
    for skew in (from_i, from_q):
        if np.max(np.abs(np.angle(skew))) > np.radians(SKEW_LIMIT_DEG):
            raise MeasureError(f"the I and Q pins differ by more than {SKEW_LIMIT_DEG} degrees (a pin pair swapped?)")
    return from_i, from_q


def ol(folder, log="run.log", deck="run.sp", centre_hz=1e6):
    check_operating_point(Path(folder) / log)
    f, h1, h2 = stage_responses(folder)
    freq, phase1, phase2, db1, db2 = f180(f, h1, h2, centre_hz)
    if db1 + db2 < -6.0:
        raise MeasureError(f"loop gain {db1 + db2:.1f} dB at f180: the operating point has no gain")
    phase_err = 0.5 * (phase2 - phase1)
    amp_match = 0.5 * (db2 - db1)

    # PIN-REFERRED, AT THE RING'S F180
    # A Q buffer that lags the I buffer adds its lag to the phase error at the pins.
    skews = buffer_skew(folder, h1, h2)
    skew_deg = np.mean([np.interp(freq, f, np.degrees(np.angle(s))) for s in skews])
    skew_db = np.mean([np.interp(freq, f, 20 * np.log10(np.abs(s))) for s in skews])
    return [
        ("phase_err_deg", phase_err),
        ("amp_match_db", amp_match),
        ("pin_phase_err_deg", phase_err - skew_deg),
        ("pin_amp_match_db", amp_match - skew_db),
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
