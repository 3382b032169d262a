"""Loop gain and phase margin of the local loops, by Tian's double injection.

Each loop is opened at one device terminal in a copy of the block as signoff
simulates it: the terminal moves to a new node, and a series voltage source and a
shunt current source join the two nodes at the bench. One AC run injects the
voltage and one the current. With Tv = -v(x)/v(y) from the first and
Ti = i_x/i_y from the second,

    T = (Tv Ti - 1) / (Tv + Ti + 2),

which is the return ratio of the loop with both sides loaded as in the circuit.
"""

import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import measure, ring
from .measure import MeasureError
from .rawfile import read_raw

ROOT = Path(__file__).resolve().parent.parent


@dataclass(frozen=True)
class Probe:
    """A loop opened where `devices` of `cell` take `node` on their `terminal`."""
    cell: str
    devices: tuple
    terminal: int
    node: str


# LOOPS OF THE BIAS CELL
PTAT = Probe("tq_bias", ("Xm2a", "Xm2b", "Xm2c", "Xm2d"), 1, "pgate")  # mirror into the delta-V_BE pair
VBE = Probe("tq_bias", ("Xmf",), 1, "vbegate")         # follower of the V_BE/R loop

# AMPLITUDE LOOP: the steering gates of both gain currents leave the filter node
AGC = Probe("tq_agc", ("Xms1a", "Xms2a"), 1, "filter")

# SERVO OUTPUTS IN THE RING: servo 1 drives adj2n/adj2p, servo 2 adj1p/adj1n
SERVOS = {
    "servo1": ("Xservo1", ("adj2n", "adj2p")),
    "servo2": ("Xservo2", ("adj1p", "adj1n")),
}


def subckt(text, name):
    """Lines of one subcircuit, .subckt to .ends, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", joined, re.I | re.M | re.S)
    if not match:
        raise MeasureError(f"no .subckt {name} in the netlist")
    return match.group(0).splitlines()


def opened(lines, probe, name):
    """The subcircuit renamed, with the node (x) and the probed terminals (y) as two more ports."""
    header = lines[0].split()
    if probe.node in header[2:]:
        raise MeasureError(f"{probe.node} is a port of {probe.cell}: open the loop inside it")
    out = [" ".join([".subckt", name] + header[2:] + [probe.node, "probe_y"])]
    found = set()
    for line in lines[1:]:
        tokens = line.split()
        if tokens and tokens[0].lower() in (d.lower() for d in probe.devices):
            if tokens[1 + probe.terminal] != probe.node:
                raise MeasureError(f"{tokens[0]} has {tokens[1 + probe.terminal]} on terminal "
                                   f"{probe.terminal}, not {probe.node}")
            tokens[1 + probe.terminal] = "probe_y"
            found.add(tokens[0].lower())
            line = " ".join(tokens)
        out.append(line)
    missing = {d.lower() for d in probe.devices} - found
    if missing:
        raise MeasureError(f"{', '.join(sorted(missing))} not in {probe.cell}")
    return out


def return_ratio(tv, ti):
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def margin(f, t, below=None):
    """Unity-gain frequency and phase margin at the first downward crossing of |T| = 1."""
    magnitude = np.abs(t)
    window = np.ones_like(f, dtype=bool) if below is None else f < below
    crossings = np.nonzero(window[:-1] & (magnitude[:-1] >= 1.0) & (magnitude[1:] < 1.0))[0]
    if crossings.size == 0:
        raise MeasureError(f"|T| does not cross 1 (largest {magnitude[window].max():.3g}, "
                           f"at {f[window][0]:.3g} Hz {magnitude[window][0]:.3g})")
    if magnitude[0] < 1.0 or np.real(t[0]) <= 0.0:
        raise MeasureError(f"T at {f[0]:.3g} Hz is {t[0]:.3g}: not a negative-feedback loop")
    k = int(crossings[0])
    frac = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
    freq = np.exp(np.log(f[k]) + frac * (np.log(f[k + 1]) - np.log(f[k])))
    phase = np.degrees(np.unwrap(np.angle(t)))
    return freq, 180.0 + phase[k] + frac * (phase[k + 1] - phase[k])


def gain_margin(f, t):
    """Margin in dB of a positive-feedback loop (T negative real at low frequency) from |T| = 1.

    A loop whose gain stays below 1 at every frequency cannot encircle -1, so the
    margin is taken from the largest |T| of the sweep.
    """
    if np.real(t[0]) >= 0.0 or abs(np.imag(t[0])) > 0.1 * abs(t[0]):
        raise MeasureError(f"T at {f[0]:.3g} Hz is {t[0]:.3g}: not a positive-feedback loop")
    worst = np.abs(t).max()
    if worst >= 1.0:
        raise MeasureError(f"|T| reaches {worst:.3g} at {f[np.argmax(np.abs(t))]:.3g} Hz: "
                           "no small-gain margin")
    return -20.0 * np.log10(worst)


INJECTION = """
.control
set filetype=binary
op
{checks}
ac dec 20 {start} {stop}
write {name}_v.raw
{voltage_off}
{current_on}
ac dec 20 {start} {stop}
write {name}_i.raw
.endc
.end
"""


def bias_deck(probe, name):
    """The bias cell alone with its outputs loaded, opened at `probe`."""
    cells = Path(ring.environment("SIGNOFF_NETLIST")).read_text()
    copy = "\n".join(opened(subckt(cells, probe.cell), probe, f"{probe.cell}_{name}"))
    outputs = "ipf iba1 iba2 ibg1 ibg2 ibs1 ibs2 ibc ibo1 ibo2 izr".split()
    loads = "\n".join(f"Xl{o} {o}_load {o}_load 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.76p ad=0.76p "
                       f"ps=4.76u pd=4.76u\nVm{o} {o} {o}_load 0" for o in outputs)
    body = f"""* {name}: loop gain of the bias cell
.include {ring.environment("SIGNOFF_HEADER")}
{ring.cells_include()}
{copy}
Vsup vsrc 0 {{vdd}}
Rsup vsrc vdd 1
Ven ensrc 0 {{vdd}}
Ren ensrc en 1k
Xdut vdd 0 en {' '.join(outputs)} x y {probe.cell}_{name}
{loads}
Vz y x dc 0 ac 1
Iz 0 y dc 0 ac 0
"""
    # a self-biased cell can solve at zero current, which has no loop to measure
    checks = ("let ipf_ua = i(vmipf) * 1e6\necho \"ipf_op_ua = $&ipf_ua\"\n"
              "if ipf_ua < 1\n  echo \"error: the bias cell solved at zero current\"\n  quit 1\nend")
    return body + INJECTION.format(name=name, start="1k", stop="10g", checks=checks,
                                   voltage_off="alter vz acmag=0", current_on="alter iz acmag=1")


def ring_deck(servo, name):
    """The ring at its balanced operating point, one servo's outputs opened."""
    instance, (node_p, node_n) = SERVOS[servo]
    lines = (ROOT / "spice" / "tq_top.spice").read_text().splitlines()
    out = []
    for line in lines:
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt":
            line = " ".join([".subckt", f"tq_top_{name}"] + tokens[2:] + ["sxp", "sxn", node_p, node_n])
        elif tokens and tokens[0] == instance:
            if tokens[6:8] != [node_p, node_n]:
                raise MeasureError(f"{instance} drives {tokens[6:8]}, not {node_p} {node_n}")
            tokens[6:8] = ["sxp", "sxn"]
            line = " ".join(tokens)
        out.append(line)
    fixture = ring.bench_text("ring_fixture.sp")
    fixture, count = re.subn(r"^(Xdut .* qn) tq_top$", rf"\1 xp xn yp yn tq_top_{name}", fixture,
                             flags=re.M)
    if count != 1:
        raise MeasureError("benches/ring_fixture.sp has no single Xdut tq_top line")
    body = f"""* {name}: loop gain of {servo} in the ring
.include {ring.environment("SIGNOFF_HEADER")}
{ring.cells_include()}
{chr(10).join(out)}
.param code=16
{fixture}
.include {ROOT}/benches/gen/op_hints.inc
Vsup vsrc 0 {{vdd}}
Rsup vsrc vdd 1
Ven ensrc 0 {{vdd}}
Ren ensrc en 1k
Vzp yp xp dc 0 ac 1
Vzn yn xn dc 0 ac 1 180
Izp 0 yp dc 0 ac 0
Izn 0 yn dc 0 ac 0 180
"""
    checks = "let idd_ua = -i(vsup) * 1e6\necho \"idd_op_ua = $&idd_ua\""
    return body + INJECTION.format(
        name=name, start="10", stop="10meg", checks=checks,
        voltage_off="alter vzp acmag=0\nalter vzn acmag=0",
        current_on="alter izp acmag=1\nalter izn acmag=1")


# AMPLITUDE LOOP PROBE
# The envelope loop exists only while the ring oscillates, so an AC run cannot see
# it. The settled ring carries small tones in series with the filter node instead,
# and each side is sine-fitted at each tone. The tones sit clear of each other's
# second- and third-order products and far below f.
AGC_TONES_HZ = (29e3, 42e3, 67e3, 118e3, 181e3, 261e3)
AGC_TONE_V = 3e-3  # each; the six move the envelope by about 5 %
AGC_FIT_START = 120e-6  # ring settled at every corner (start-up 60 us at slow_cold)
AGC_STOP = 520e-6       # 11.6 periods of the lowest tone in the fit, about 52,000 steps
AGC_STEP = 10e-9

# A ring of another frequency scales each time and tone above by the ratio of
# its period to the 1 MHz ring's, so the probe takes the same number of steps.


def time_scale(variant):
    return ring.ONE_MHZ.target_hz / variant.target_hz


def agc_deck(name, code, temp, vdd, variant=ring.ONE_MHZ):
    """The ring at this code and corner, the amplitude loop opened at the filter node of its xagc."""
    scale = time_scale(variant)
    top = []
    probe = None
    for line in (ROOT / "spice" / f"{variant.top}.spice").read_text().splitlines():
        tokens = line.split(";")[0].split()
        if tokens and tokens[0].lower() == ".subckt":
            line = " ".join([".subckt", f"{variant.top}_{name}"] + tokens[2:] + ["agc_x", "agc_y"])
        elif tokens and tokens[0].lower() == "xagc":
            if probe is not None:
                raise MeasureError(f"spice/{variant.top}.spice has two xagc instances")
            probe = replace(AGC, cell=tokens[-1])
            line = " ".join(tokens[:-1] + ["agc_x", "agc_y", f"{probe.cell}_{name}"])
        elif tokens and tokens[0].lower() == ".ends":
            line = ".ends"
        top.append(line)
    if probe is None:
        raise MeasureError(f"spice/{variant.top}.spice has no xagc instance")
    cells = Path(ring.environment("SIGNOFF_NETLIST")).read_text()
    agc = "\n".join(opened(subckt(cells, probe.cell), probe, f"{probe.cell}_{name}"))
    fixture = ring.bench_text(variant.fixture)
    fixture, count = re.subn(rf"^(Xdut .* qn) {variant.top}$", rf"\1 x y {variant.top}_{name}", fixture,
                             flags=re.M)
    if count != 1:
        raise MeasureError(f"benches/{variant.fixture} has no single Xdut {variant.top} line")
    nodes = ["y"] + [f"inj{k}" for k in range(1, len(AGC_TONES_HZ))] + ["x"]
    sources = "\n".join(f"Vinj{k} {nodes[k]} {nodes[k + 1]} dc 0 sin(0 {AGC_TONE_V:g} {f / scale:g})"
                        for k, f in enumerate(AGC_TONES_HZ))
    params = "\n".join(f".param {key}={value}" for key, value in (("code", code),) + variant.params)
    kick = " ".join(f"{t * scale:g} {i}" for t, i in ((0, 0), (0.1e-6, "1u"), (1e-6, "1u"), (1.1e-6, 0)))
    step = AGC_STEP * scale
    return f"""* {name}: amplitude loop gain in the oscillating ring
{ring.corner_header()}
.temp {temp}
.param vdd={vdd}
{ring.cells_include()}
{agc}
{chr(10).join(top)}
{params}
{fixture}
.include {ROOT}/benches/gen/op_hints.inc
Vsup vsrc 0 {{vdd}}
Rsup vsrc vdd 1
Ven ensrc 0 {{vdd}}
Ren ensrc en 1k
Ikick xdut.a xdut.b dc 0 pwl({kick})

* INJECTION
* v(y) - v(x) is the sum of the tones: x is the OTA and filter side, y the steering gates.
{sources}

.save v(x) v(y) v(ip) v(in) v(qp) v(qn)

.control
set filetype=binary
tran {step:g} {AGC_STOP * scale:g} 0 {step:g}
write {name}.raw
rusage accept
.endc
.end
"""


def tone_loop_gain(t, x, y, freqs, start):
    """T = -X/Y at each tone, from sine fits of both sides of the series source."""
    return -measure.fit_tones(t, x, freqs, start) / measure.fit_tones(t, y, freqs, start)


def tone_margin(freqs, gain):
    """Crossover and phase margin from the loop gain at a few tones, lowest first.

    A tone probe has no point near DC, so the sign is judged at the lowest tone,
    which must see |T| above 1 at a phase between 0 and -180 degrees.
    """
    freqs, gain = np.asarray(freqs, dtype=float), np.asarray(gain)
    if freqs.size < 2 or np.any(np.diff(freqs) <= 0):
        raise MeasureError("tones must rise in frequency, at least two")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360.0 * np.ceil(phase[0] / 360.0)
    if abs(gain[0]) < 1.0 or phase[0] <= -180.0:
        raise MeasureError(f"T at {freqs[0]:.4g} Hz is {gain[0]:.3g}: not a negative-feedback loop "
                           "with its crossover above the lowest tone")
    magnitude = np.abs(gain)
    below = np.nonzero(magnitude < 1.0)[0]
    if below.size == 0:
        raise MeasureError(f"|T| stays above 1 up to {freqs[-1]:.4g} Hz")
    k = int(below[0]) - 1
    frac = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
    freq = np.exp(np.log(freqs[k]) + frac * (np.log(freqs[k + 1]) - np.log(freqs[k])))
    return freq, 180.0 + phase[k] + frac * (phase[k + 1] - phase[k])


def agc_probe(folder, name="agc_probe", variant=ring.ONE_MHZ):
    scale = time_scale(variant)
    code = ring.seed_code(folder, variant)
    temp, vdd = ring.corner()
    ring.simulate(folder, name, agc_deck(name, code, temp, vdd, variant))
    vectors = read_raw(Path(folder) / f"{name}.raw")
    t = np.real(vector(vectors, "time"))
    if t[-1] < 0.999 * AGC_STOP * scale:
        raise MeasureError(f"{name} stopped at {t[-1] * 1e6:.1f} us")
    centres, envelope = measure.cycle_envelope(t, np.real(vector(vectors, "v(ip)") - vector(vectors, "v(in)")))
    settled = envelope[centres > AGC_FIT_START * scale]
    if settled.size < 100 or settled.mean() < 0.02:
        raise MeasureError("the ring does not oscillate through the fitted window")
    freqs = np.array(AGC_TONES_HZ) / scale
    gain = tone_loop_gain(t, np.real(vector(vectors, "v(x)")), np.real(vector(vectors, "v(y)")),
                          freqs, AGC_FIT_START * scale)
    for f, g in zip(freqs, gain):
        print(f"tone {f * 1e-3:g} kHz: |T| {abs(g):.4g}, phase {np.degrees(np.angle(g)):.2f} deg",
              file=sys.stderr)
    fu, pm = tone_margin(freqs, gain)
    return code, [("fu_khz", fu * 1e-3), ("pm_deg", pm), ("amp_mvpp", float(settled.mean()) * 1e3),
                  ("amp_swing_pct", 50.0 * float(np.ptp(settled) / settled.mean())),
                  ("steps", float(t.size))]


def vector(vectors, name):
    if name not in vectors:
        raise MeasureError(f"vector {name} is not in the raw file")
    return vectors[name]


def single_ended(folder, name):
    run_v = read_raw(folder / f"{name}_v.raw")
    run_i = read_raw(folder / f"{name}_i.raw")
    f = np.real(vector(run_v, "frequency"))
    tv = -vector(run_v, "v(x)") / vector(run_v, "v(y)")
    current = vector(run_i, "i(vz)")
    ti = current / (1.0 - current)
    return f, return_ratio(tv, ti)


def differential(folder, name):
    run_v = read_raw(folder / f"{name}_v.raw")
    run_i = read_raw(folder / f"{name}_i.raw")
    f = np.real(vector(run_v, "frequency"))
    tv = -((vector(run_v, "v(xp)") - vector(run_v, "v(xn)"))
           / (vector(run_v, "v(yp)") - vector(run_v, "v(yn)")))
    current = vector(run_i, "i(vzp)") - vector(run_i, "i(vzn)")
    ti = current / (2.0 - current)
    return f, return_ratio(tv, ti)


def main(argv):
    if len(argv) != 2 or argv[1] not in ("bias", "servo", "agc"):
        print("usage: python3 -m tabby_quad.loops {bias,servo,agc}", file=sys.stderr)
        return 2
    try:
        folder = Path(ring.environment("SIGNOFF_DIR"))
        figures = []
        if argv[1] == "agc":
            code, figures = agc_probe(folder)
            figures.insert(0, ("code", code))
        elif argv[1] == "bias":
            ring.simulate(folder, "ptat", bias_deck(PTAT, "ptat"))
            figures.append(("ptat_gm_db", gain_margin(*single_ended(folder, "ptat"))))
            ring.simulate(folder, "vbe", bias_deck(VBE, "vbe"))
            freq, pm = margin(*single_ended(folder, "vbe"))
            figures += [("vbe_fu_mhz", freq * 1e-6), ("vbe_pm_deg", pm)]
        else:
            results = []
            for servo in SERVOS:
                ring.simulate(folder, servo, ring_deck(servo, servo))
                results.append(margin(*differential(folder, servo), below=300e3))
            figures += [("fu_khz", min(r[0] for r in results) * 1e-3),
                        ("pm_deg", min(r[1] for r in results))]
    except MeasureError as error:
        print(f"error: loops {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
