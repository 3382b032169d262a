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
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ring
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
PTAT = Probe("tq_bias", ("Xm2a", "Xm2b"), 1, "pgate")  # mirror into the delta-V_BE pair
VBE = Probe("tq_bias", ("Xmf",), 1, "vbegate")         # follower of the V_BE/R loop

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
    fixture = (ROOT / "benches" / "ring_fixture.sp").read_text()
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
    if len(argv) != 2 or argv[1] not in ("bias", "servo"):
        print("usage: python3 -m tabby_quad.loops {bias,servo}", file=sys.stderr)
        return 2
    try:
        folder = Path(ring.environment("SIGNOFF_DIR"))
        figures = []
        if argv[1] == "bias":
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
