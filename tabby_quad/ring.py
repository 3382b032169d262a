"""Command benches of the closed-loop ring: trim search, drift, and benches at the trim code.

`python3 -m tabby_quad.ring trim` prints code and freq_err_pct at 27 C and 3.3 V;
`drift` trims the same way, then runs the held code at the corner's temperature
and supply and prints freq_dev_pct. `codes` runs the ends of the code range,
codes 0 and 31, closed loop at 27 C and 3.3 V and prints their frequencies.
`osc`, `startup` and `agc` trim the same way, run their own deck of benches/ at
the corner's temperature and supply with that code, and print its figures.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import extracted, measure, netlist, post
from .measure import MeasureError
from .rawfile import read_raw

ROOT = Path(__file__).resolve().parent.parent
TARGET_HZ = 1.0e6
FIXED_UNITS = 58
CODES = range(32)
SEED_CODE = 16
TRIM_TEMP = 27.0
TRIM_VDD = 3.3
STEP_MARGIN = 0.001  # of the target, against the mirror's binary step error

# Lines of an ngspice log that void a run. A failed measure is also reported on
# an "Error: measure NAME" line, which is let through for the names a caller expects.
LOG_ERRORS = re.compile(r"^\s*error\b|\bfatal\b|timestep too small", re.I | re.M)
FAILED_MEASURE = re.compile(r"^\s*(?:error:\s*measure\s+(\S+)|meas\w*\s+\w+\s+(\S+)\s.*failed!)", re.I)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def corner():
    return float(environment("SIGNOFF_TEMP")), float(environment("SIGNOFF_VDD"))


def cells_include():
    """The .include of signoff's netlist, with the drawn core's parallel units merged.

    A closed-loop transient of the merged core takes a little over half the time of
    Magic's netlist, with the same figures at nominal. Under mismatch the kit draws
    a width error per instance, which a merged group of m units would take m times
    over, so a run with mismatch models keeps Magic's netlist as it is.
    """
    cells = Path(environment("SIGNOFF_NETLIST"))
    if "_mismatch" in Path(environment("SIGNOFF_HEADER")).read_text():
        return f".include {cells}"
    text, counts = extracted.reduce_netlist(cells.read_text(), "tq_core")
    if counts is None:
        return f".include {cells}"
    merged = Path(environment("SIGNOFF_DIR")) / "cells_merged.spice"
    merged.write_text(text)
    return f".include {merged}"


def corner_header():
    """The corner's header without its temperature and supply, which each run sets."""
    lines = Path(environment("SIGNOFF_HEADER")).read_text().splitlines()
    kept = [line for line in lines
            if not line.lower().startswith(".temp") and not line.lower().startswith(".param vdd")]
    return "\n".join(kept)


NPN_SAVES = "* NPN SAVES (the osc command writes here a .save line for each npn13G2 node of the simulated netlist)"


def npn_saves(cells):
    """.save lines for the collector and emitter of every npn13G2 under the bench's xdut.

    They come from the netlist that is simulated (CELLS, signoff's netlist of the
    cells, with the drawn core as extracted) and spice/tq_top.spice, so that the
    V_CE probe of the osc bench finds every device's nodes in the record.
    """
    text = Path(cells).read_text() + "\n" + (ROOT / "spice" / "tq_top.spice").read_text()
    subcircuits = netlist.parse_subcircuits(text)
    bindings = {port: ("0" if port == "vss" else port) for port in subcircuits["tq_top"][0]}
    devices = netlist.bind_ports(netlist.npn_devices(subcircuits, "tq_top", "xdut"), bindings)
    expected = netlist.npn_count(text, "tq_top")
    if len(devices) != expected:
        raise MeasureError(f"{len(devices)} npn13G2 found under tq_top, the netlist has {expected}")
    if not devices:
        raise MeasureError("no npn13G2 under tq_top")
    return f"* {len(devices)} npn13G2 under xdut\n" + "\n".join(netlist.save_lines(devices))


def bench_deck(name, bench, code, temp, vdd, control=None):
    """A plain bench deck of benches/ run at this corner, temperature, supply and code.

    code None leaves a deck without a trim code as it is. control, when given,
    takes the place of the deck's own .control section.
    """
    body = (ROOT / "benches" / bench).read_text().split("\n", 1)[1].replace("$ROOT", str(ROOT))
    if code is not None:
        body, count = re.subn(r"^\.param code=\d+$", f".param code={code}", body, flags=re.M)
        if count != 1:
            raise MeasureError(f"benches/{bench} has no single .param code line")
    if NPN_SAVES in body:
        body = body.replace(NPN_SAVES, npn_saves(environment("SIGNOFF_NETLIST")))
    if control is not None:
        body, count = re.subn(r"^\.control$.*?^\.endc$", lambda _: control, body, flags=re.M | re.S)
        if count != 1:
            raise MeasureError(f"benches/{bench} has no single .control section")
    return f"""* {name}
{corner_header()}
.temp {temp}
.param vdd={vdd}
{cells_include()}
{body}"""


def log_errors(text, may_fail=()):
    """Lines of an ngspice log that report an error, less failed measures named in may_fail."""
    allowed = {name.lower() for name in may_fail}
    found = []
    for line in text.splitlines():
        failed = FAILED_MEASURE.match(line)
        if failed:
            if (failed.group(1) or failed.group(2)).lower() not in allowed:
                found.append(line.strip())
        elif LOG_ERRORS.search(line):
            found.append(line.strip())
    return found


def simulate(folder, name, text, may_fail=()):
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on {name} (exit {result.returncode}), see {log}")
    errors = log_errors(result.stdout + result.stderr, may_fail)
    if errors:
        raise MeasureError(f"ngspice reported on {name}: {errors[0]} ({len(errors)} such lines), see {log}")


# FREQUENCY

FREQUENCY_RUN = """.control
set filetype=binary
{saves}
tran 10n 100u 50u 10n
write {name}.raw
.endc"""


def closed_loop_run(folder, code, temp, vdd, saves=()):
    """The osc deck's ring at this code over 100 us: the quadrature fit and the record."""
    name = f"ring_code{code}_{temp:g}C_{vdd:g}V".replace("-", "m").replace(".", "p")
    control = FREQUENCY_RUN.format(name=name, saves=f"save {' '.join(saves)}" if saves else "")
    simulate(folder, name, bench_deck(name, "osc.sp", code, temp, vdd, control))
    vectors = read_raw(Path(folder) / f"{name}.raw")
    t = post.vector(vectors, "time")
    if t[-1] < 99.9e-6:
        raise MeasureError(f"{name} stopped at {t[-1] * 1e6:.1f} us")
    vi = post.vector(vectors, "v(ip)") - post.vector(vectors, "v(in)")
    vq = post.vector(vectors, "v(qp)") - post.vector(vectors, "v(qn)")
    fit = measure.fit_quadrature(t, vi, vq, cycles=25)
    print(f"closed loop code {code} at {temp:g} C {vdd:g} V: {fit.freq_hz * 1e-6:.5f} MHz", file=sys.stderr)
    return fit, vectors


def closed_loop_freq(folder, code, temp, vdd):
    """Frequency of the osc deck's ring at this code, from a 100 us run."""
    return closed_loop_run(folder, code, temp, vdd)[0].freq_hz


def open_loop_freq(folder, code, temp, vdd):
    simulate(folder, "ol_seed", bench_deck("ol_seed", "ol.sp", code, temp, vdd))
    post.check_operating_point(Path(folder) / "ol_seed.log")
    freq = post.f180(*post.stage_responses(folder))[0]
    print(f"open loop code {code}: f180 {freq * 1e-6:.5f} MHz", file=sys.stderr)
    return freq


def predicted_code(code, freq):
    """Code that puts the ring on target, as I_F and f scale with FIXED_UNITS + code."""
    ideal = (FIXED_UNITS + code) * TARGET_HZ / freq - FIXED_UNITS
    return int(min(max(round(ideal), CODES[0]), CODES[-1]))


def seed_code(folder):
    """The code that the open-loop f180 at 27 C and 3.3 V puts on target."""
    return predicted_code(SEED_CODE, open_loop_freq(folder, SEED_CODE, TRIM_TEMP, TRIM_VDD))


def settled(code, freq):
    """True when no neighbour of CODE can come nearer the target than FREQ does.

    One code moves f by about 1 / (FIXED_UNITS + code). STEP_MARGIN covers the
    binary weights' own step error, so the neighbour is run whenever it might win.
    """
    return abs(freq / TARGET_HZ - 1) <= 0.5 / (FIXED_UNITS + code) - STEP_MARGIN


def trim_search(folder):
    """Open-loop seed at 27 C and 3.3 V, then closed-loop runs of the code and its neighbour.

    The search stops after the first closed-loop run when that run settles it,
    which saves one or two 100 us transients of every trim and drift job.
    """
    seed = seed_code(folder)
    runs = {seed: closed_loop_freq(folder, seed, TRIM_TEMP, TRIM_VDD)}
    refined = predicted_code(seed, runs[seed])
    if refined != seed:
        runs[refined] = closed_loop_freq(folder, refined, TRIM_TEMP, TRIM_VDD)
    latest = refined
    step = -1 if runs[latest] > TARGET_HZ else 1
    neighbour = latest + step
    if neighbour in CODES and neighbour not in runs and not settled(latest, runs[latest]):
        runs[neighbour] = closed_loop_freq(folder, neighbour, TRIM_TEMP, TRIM_VDD)
    best = min(runs, key=lambda c: abs(runs[c] - TARGET_HZ))
    return best, runs[best]


def code_ends(folder):
    """Closed-loop frequency at both ends of the code range, at 27 C and 3.3 V."""
    figures = []
    for code in (CODES[0], CODES[-1]):
        freq = closed_loop_freq(folder, code, TRIM_TEMP, TRIM_VDD)
        figures += [(f"freq_c{code}_mhz", freq * 1e-6), (f"err_c{code}_pct", 100 * (freq / TARGET_HZ - 1))]
    return figures


# BENCHES AT THE TRIM CODE

ECHOED = re.compile(r"^([A-Za-z_]\w*) = (\S+)$", re.M)


def deck_figures(log):
    """The 'name = number' lines that a deck echoed, in order."""
    figures = []
    for name, text in ECHOED.findall(Path(log).read_text(errors="replace")):
        try:
            figures.append((name, float(text)))
        except ValueError:
            continue
    return figures


def trimmed_bench(folder, bench):
    """Run benches/BENCH.sp at the trim code and the corner's own temperature and supply.

    The code is the open-loop seed at 27 C and 3.3 V. It can land one code (1.4 %)
    off the closed-loop trim, which moves no figure of these benches, and it costs
    one AC run instead of two or three closed-loop transients.
    """
    code = seed_code(folder)
    temp, vdd = corner()
    simulate(folder, bench, bench_deck(bench, f"{bench}.sp", code, temp, vdd))
    log = Path(folder) / f"{bench}.log"
    figures = deck_figures(log) + post.BENCHES[bench](folder, log=log.name, deck=f"{bench}.sp")
    return code, figures


def main(argv):
    commands = ("trim", "drift", "codes", "osc", "startup", "agc")
    if len(argv) != 2 or argv[1] not in commands:
        print(f"usage: python3 -m tabby_quad.ring {{{','.join(commands)}}}", file=sys.stderr)
        return 2
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        if argv[1] == "trim":
            code, freq = trim_search(folder)
            figures = [("freq_err_pct", 100 * (freq / TARGET_HZ - 1))]
        elif argv[1] == "codes":
            figures = code_ends(folder)
            code = None
        elif argv[1] == "drift":
            code, _ = trim_search(folder)
            held = closed_loop_freq(folder, code, *corner())
            figures = [("freq_dev_pct", 100 * (held / TARGET_HZ - 1))]
        else:
            code, figures = trimmed_bench(folder, argv[1])
    except MeasureError as error:
        print(f"error: {argv[1]}: {error}", file=sys.stderr)
        return 1
    if code is not None:
        print(f"code = {code}")
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
