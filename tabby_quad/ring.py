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
import time
from dataclasses import dataclass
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

FREQUENCY_RUN = """.control
set filetype=binary
{saves}
tran 10n 100u 50u 10n
rusage accept
echo "freq_stop_us = 100"
write {name}.raw
.endc"""


@dataclass(frozen=True)
class Variant:
    """A ring as the command benches see it: top cell, decks, target and the deck settings."""
    top: str = "tq_top"
    target_hz: float = TARGET_HZ
    prefix: str = ""                 # of its decks in benches/
    fixture: str = "ring_fixture.sp"
    params: tuple = ()               # (name, value) written over the decks' own .param lines
    frequency_run: str = FREQUENCY_RUN
    tag: str = ""                    # in the names of its runs

    def deck(self, bench):
        return f"{self.prefix}{bench}.sp"


ONE_MHZ = Variant()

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
    """The .include of signoff's netlist, with parallel units merged at nominal.

    The drawn core's parallel MOS units and the bias cell's parallel npn13G2 units
    each become one device of m = N. A closed-loop transient of the merged core takes
    a little over half the time of Magic's netlist, with the same figures at nominal.
    Under mismatch the kit draws an error per instance, which a merged group of m
    units would take m times over, so a run with mismatch models keeps the netlist
    as it is. Note that the configuration's gmin of 1e-10 S sits on every unit
    instance, so the bias cell's unmerged netlist reads ipf about 0.3 % above the
    merged one at tt, which agrees with both at ngspice's default gmin.
    """
    cells = Path(environment("SIGNOFF_NETLIST"))
    if "_mismatch" in Path(environment("SIGNOFF_HEADER")).read_text():
        return f".include {cells}"
    text, counts = extracted.reduce_netlist(cells.read_text(), "tq_core")
    text, npn_merged = extracted.merge_npn_netlist(text, "tq_bias")
    if counts is None and npn_merged == 0:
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


def npn_saves(cells, top="tq_top"):
    """.save lines for the collector and emitter of every npn13G2 under the bench's xdut.

    They come from the netlist that is simulated (CELLS, signoff's netlist of the
    cells, with the drawn core as extracted) and spice/TOP.spice, so that the
    V_CE probe of the osc bench finds every device's nodes in the record.
    """
    text = Path(cells).read_text() + "\n" + (ROOT / "spice" / f"{top}.spice").read_text()
    subcircuits = netlist.parse_subcircuits(text)
    if top not in subcircuits:
        raise MeasureError(f"no subcircuit {top} in spice/{top}.spice")
    bindings = {port: ("0" if port == "vss" else port) for port in subcircuits[top][0]}
    devices = netlist.bind_ports(netlist.npn_devices(subcircuits, top, "xdut"), bindings)
    expected = netlist.npn_count(text, top)
    if len(devices) != expected:
        raise MeasureError(f"{len(devices)} npn13G2 found under {top}, the netlist has {expected}")
    if not devices:
        raise MeasureError(f"no npn13G2 under {top}")
    return f"* {len(devices)} npn13G2 under xdut\n" + "\n".join(netlist.save_lines(devices))


def bench_text(bench):
    """A file of benches/ with $ROOT in its includes made absolute."""
    return (ROOT / "benches" / bench).read_text().replace("$ROOT", str(ROOT))


def set_params(text, params, where):
    """TEXT with each (name, value) written over its one .param NAME=... line."""
    for key, value in params:
        text, count = re.subn(rf"^\.param {re.escape(key)}=\S+", f".param {key}={value}", text, flags=re.M)
        if count != 1:
            raise MeasureError(f"{where} has no single .param {key} line")
    return text


def bench_deck(name, bench, code, temp, vdd, control=None, variant=ONE_MHZ, params=()):
    """A plain bench deck of benches/ run at this corner, temperature, supply and code.

    code None leaves a deck without a trim code as it is. The variant's own
    parameters and PARAMS are set in the deck the same way. control, when given,
    takes the place of the deck's own .control section.
    """
    body = bench_text(bench).split("\n", 1)[1]
    settings = ([] if code is None else [("code", code)]) + list(variant.params) + list(params)
    body = set_params(body, settings, f"benches/{bench}")
    if NPN_SAVES in body:
        body = body.replace(NPN_SAVES, npn_saves(environment("SIGNOFF_NETLIST"), variant.top))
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


ACCEPTED = re.compile(r"^\s*Accepted timepoints\s*=\s*(\d+)", re.M)


def simulate(folder, name, text, may_fail=()):
    """Run TEXT as FOLDER/NAME.sp; its steps (where it prints them) and seconds go to stderr."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    began = time.monotonic()
    # ngspice reads $ROOT in the includes of included bench files from the environment
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "ROOT": str(ROOT)})
    seconds = time.monotonic() - began
    log.write_text(result.stdout + result.stderr)
    steps = ACCEPTED.findall(result.stdout)
    print(f"{name}: {' + '.join(steps) + ' steps, ' if steps else ''}{seconds:.1f} s", file=sys.stderr)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on {name} (exit {result.returncode}), see {log}")
    errors = log_errors(result.stdout + result.stderr, may_fail)
    if errors:
        raise MeasureError(f"ngspice reported on {name}: {errors[0]} ({len(errors)} such lines), see {log}")


# FREQUENCY

def closed_loop_run(folder, code, temp, vdd, saves=(), variant=ONE_MHZ):
    """The osc deck's ring at this code over 100 cycles: the quadrature fit and the record."""
    name = f"ring{variant.tag}_code{code}_{temp:g}C_{vdd:g}V".replace("-", "m").replace(".", "p")
    control = variant.frequency_run.format(name=name, saves=f"save {' '.join(saves)}" if saves else "")
    simulate(folder, name, bench_deck(name, variant.deck("osc"), code, temp, vdd, control, variant))
    vectors = read_raw(Path(folder) / f"{name}.raw")
    t = post.vector(vectors, "time")
    stop = post.log_value(Path(folder) / f"{name}.log", "freq_stop_us") * 1e-6
    if t[-1] < 0.999 * stop:
        raise MeasureError(f"{name} stopped at {t[-1] * 1e6:.1f} us of {stop * 1e6:.1f} us")
    vi = post.vector(vectors, "v(ip)") - post.vector(vectors, "v(in)")
    vq = post.vector(vectors, "v(qp)") - post.vector(vectors, "v(qn)")
    fit = measure.fit_quadrature(t, vi, vq, cycles=25)
    print(f"closed loop code {code} at {temp:g} C {vdd:g} V: {fit.freq_hz * 1e-6:.5f} MHz", file=sys.stderr)
    return fit, vectors


def closed_loop_freq(folder, code, temp, vdd, variant=ONE_MHZ):
    """Frequency of the osc deck's ring at this code, from a run of 100 cycles."""
    return closed_loop_run(folder, code, temp, vdd, variant=variant)[0].freq_hz


# OPEN LOOP
# The gmin of each try of the ol deck, its own 1e-12 S first. Under mismatch models
# Newton, gmin and source stepping all miss the ring's operating point in some
# samples (10 of 50 at 1e-12 S and tt with the 64:256 bias cell and the per-unit
# mirror, every one of them solved at 1e-10 S; sample 1 missed at 1e-10 S alone), and
# which samples miss it changes with gmin, so a missed sample is tried again from the
# start at another one. Five tries, since one sample with no value fails the run.
OL_GMIN = ("1e-12", "1e-10", "1e-11", "3e-11", "3e-10")
OL_GMIN_LINE = re.compile(r"^\.option gmin=1e-12$", re.M)


def ol_run(folder, code, temp, vdd, name="ol", variant=ONE_MHZ):
    """Run benches/ol.sp as FOLDER/NAME.sp (log NAME.log, records ol_i.raw and ol_q.raw).

    A try that misses the operating point (an error or a transient operating point
    in its log) is kept as NAME_missed_gminG.sp and .log, and the next gmin starts
    afresh. Returns the gmin of the try that solved it; raises when none did.
    """
    folder = Path(folder)
    bench = variant.deck("ol")
    missed = []
    for gmin in OL_GMIN:
        deck = bench_deck(name, bench, code, temp, vdd, variant=variant)
        deck, count = OL_GMIN_LINE.subn(f".option gmin={gmin}", deck)
        if count != 1:
            raise MeasureError(f"benches/{bench} has no single '.option gmin=1e-12' line")
        try:
            simulate(folder, name, deck)
            post.check_operating_point(folder / f"{name}.log")
            return float(gmin)
        except MeasureError as error:
            missed.append(f"gmin {gmin} S: {error}")
            for suffix in (".sp", ".log"):
                if (folder / f"{name}{suffix}").exists():
                    (folder / f"{name}{suffix}").replace(folder / f"{name}_missed_gmin{gmin}{suffix}")
            print(f"{name}: operating point missed at gmin {gmin} S", file=sys.stderr)
    raise MeasureError(f"{name}: no operating point at any gmin; " + "; ".join(missed))


def ol_bench(folder, variant=ONE_MHZ):
    """The ol deck at code 16 and the corner's own temperature and supply, and its figures."""
    gmin = ol_run(folder, 16, *corner(), variant=variant)
    return [("op_gmin", gmin)] + post.ol(folder, log="ol.log", deck="ol.sp", centre_hz=variant.target_hz)


def open_loop_freq(folder, code, temp, vdd, variant=ONE_MHZ):
    ol_run(folder, code, temp, vdd, name="ol_seed", variant=variant)
    freq = post.f180(*post.stage_responses(folder), centre_hz=variant.target_hz)[0]
    print(f"open loop code {code}: f180 {freq * 1e-6:.5f} MHz", file=sys.stderr)
    return freq


def ideal_code(code, freq, target=TARGET_HZ):
    """Code, not rounded, that puts the ring on target, as I_F and f scale with FIXED_UNITS + code."""
    return (FIXED_UNITS + code) * target / freq - FIXED_UNITS


def predicted_code(code, freq, target=TARGET_HZ):
    return int(min(max(round(ideal_code(code, freq, target)), CODES[0]), CODES[-1]))


def seed_code(folder, variant=ONE_MHZ):
    """The code that the open-loop f180 at 27 C and 3.3 V puts on target."""
    freq = open_loop_freq(folder, SEED_CODE, TRIM_TEMP, TRIM_VDD, variant)
    return predicted_code(SEED_CODE, freq, variant.target_hz)


def settled(code, freq, target=TARGET_HZ):
    """True when no neighbour of CODE can come nearer the target than FREQ does.

    One code moves f by about 1 / (FIXED_UNITS + code). STEP_MARGIN covers the
    binary weights' own step error, so the neighbour is run whenever it might win.
    """
    return abs(freq / target - 1) <= 0.5 / (FIXED_UNITS + code) - STEP_MARGIN


def trim_search(folder, variant=ONE_MHZ, seed=None):
    """Open-loop seed at 27 C and 3.3 V, then closed-loop runs of the code and its neighbour.

    The search stops after the first closed-loop run when that run settles it,
    which saves one or two 100-cycle transients of every trim and drift job.
    A caller that has a seed already passes it and saves the open-loop run.
    """
    target = variant.target_hz

    def run(code):
        return closed_loop_freq(folder, code, TRIM_TEMP, TRIM_VDD, variant)

    seed = seed_code(folder, variant) if seed is None else seed
    runs = {seed: run(seed)}
    refined = predicted_code(seed, runs[seed], target)
    if refined != seed:
        runs[refined] = run(refined)
    latest = refined
    step = -1 if runs[latest] > target else 1
    neighbour = latest + step
    if neighbour in CODES and neighbour not in runs and not settled(latest, runs[latest], target):
        runs[neighbour] = run(neighbour)
    best = min(runs, key=lambda c: abs(runs[c] - target))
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


def trimmed_run(folder, bench, variant=ONE_MHZ, params=()):
    """Run the variant's deck of BENCH at the trim code and the corner's own temperature and supply.

    The code is the open-loop seed at 27 C and 3.3 V. It can land one code (1.4 %)
    off the closed-loop trim, which moves no figure of these benches, and it costs
    one AC run instead of two or three closed-loop transients. Returns the code and
    the run's log, FOLDER/BENCH.log, beside its deck FOLDER/BENCH.sp.
    """
    code = seed_code(folder, variant)
    temp, vdd = corner()
    simulate(folder, bench, bench_deck(bench, variant.deck(bench), code, temp, vdd, variant=variant, params=params))
    return code, Path(folder) / f"{bench}.log"


def trimmed_bench(folder, bench):
    code, log = trimmed_run(folder, bench)
    figures = deck_figures(log) + post.BENCHES[bench](folder, log=log.name, deck=f"{bench}.sp")
    return code, figures


def print_figures(code, figures):
    """The figures as signoff reads them, the code first where there is one."""
    if code is not None:
        print(f"code = {code}")
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def main(argv):
    commands = ("trim", "drift", "codes", "ol", "osc", "startup", "agc")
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
        elif argv[1] == "ol":
            figures = ol_bench(folder)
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
    print_figures(code, figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
