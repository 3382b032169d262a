"""Command benches of the second ring (tq_wtop) at coarse code n, on the ring benches of ring.py."""

import sys
from pathlib import Path

from . import loops, post, ring
from .measure import MeasureError

COARSE = range(1, 16)
STEP_HZ = 0.125e6  # target per step of n
MID_CODE = (ring.CODES[0] + ring.CODES[-1]) / 2

# The trim search's frequency run, its times from the wide_osc deck's own parameters
FREQUENCY_RUN = """.control
set filetype=binary
{saves}
tran $&t_max $&t_freq_stop $&t_freq_start $&t_max
rusage accept
let freq_stop_us = t_freq_stop*1e6
echo "freq_stop_us = $&freq_stop_us"
write {name}.raw
.endc"""


def variant(n, target_hz=None):
    """The second ring at coarse code n, aimed at n/8 MHz unless target_hz says otherwise."""
    if n not in COARSE:
        raise MeasureError(f"coarse code {n} is outside {COARSE[0]} to {COARSE[-1]}")
    return ring.Variant(top="tq_wtop", target_hz=target_hz or n * STEP_HZ, prefix="wide_",
                        fixture="wide_fixture.sp", params=(("n", n),), frequency_run=FREQUENCY_RUN,
                        tag=f"_n{n}")


# BENCHES

def osc(folder, setup):
    code, log = ring.trimmed_run(folder, "osc", setup)
    return code, ring.deck_figures(log) + post.osc(folder, log=log.name, deck="osc.sp", top=setup.top,
                                                   gain_pairs=True)


def startup(folder, setup, case, planted=0):
    """One start-up case, ramp or en, in microseconds and in periods of the target."""
    params = (("en_late", int(case == "en")), ("planted", planted))
    code, log = ring.trimmed_run(folder, "startup", setup, params)
    seconds = post.startup_case(folder, case, log.name)
    return code, ring.deck_figures(log) + [("time_us", seconds * 1e6), ("cycles", seconds * setup.target_hz)]


def agc(folder, setup):
    code, log = ring.trimmed_run(folder, "agc", setup)
    return code, ring.deck_figures(log) + post.agc(folder, log=log.name, deck="agc.sp",
                                                   period=1.0 / setup.target_hz)


def trim(folder, setup):
    code, freq = ring.trim_search(folder, setup)
    return code, [("freq_mhz", freq * 1e-6), ("freq_err_pct", 100 * (freq / setup.target_hz - 1))]


# COARSE CODE FOR A FREQUENCY

def coarse_for(freq_hz, unit_hz):
    """The n whose ideal fine code for freq_hz lies nearest mid-range, with that code.

    unit_hz is the frequency per coarse step and fine unit, f / (n (58 + code)), as
    measured. A tie goes to the lower n, whose fine step is the finer.
    """
    if freq_hz <= 0 or unit_hz <= 0:
        raise MeasureError("frequencies must be positive")
    best = None
    for n in COARSE:
        code = freq_hz / (unit_hz * n) - ring.FIXED_UNITS
        if ring.CODES[0] - 0.5 <= code <= ring.CODES[-1] + 0.5:
            if best is None or abs(code - MID_CODE) < abs(best[1] - MID_CODE) - 1e-9:
                best = (n, code)
    if best is None:
        low = unit_hz * (ring.FIXED_UNITS + ring.CODES[0]) * COARSE[0]
        high = unit_hz * (ring.FIXED_UNITS + ring.CODES[-1]) * COARSE[-1]
        raise MeasureError(f"{freq_hz * 1e-6:g} MHz is outside the range "
                           f"{low * 1e-6:.4g} to {high * 1e-6:.4g} MHz")
    return best


def tune(folder, freq_hz):
    """Coarse n and fine code for freq_hz at 27 C and 3.3 V.

    One open-loop run at the n nearest the target measures the frequency per unit,
    which picks n; the closed-loop search then starts from the code it predicts.
    """
    first = min(COARSE, key=lambda n: abs(n * STEP_HZ - freq_hz))
    f180 = ring.open_loop_freq(folder, ring.SEED_CODE, ring.TRIM_TEMP, ring.TRIM_VDD, variant(first))
    unit_hz = f180 / (first * (ring.FIXED_UNITS + ring.SEED_CODE))
    n, ideal = coarse_for(freq_hz, unit_hz)
    seed = int(min(max(round(ideal), ring.CODES[0]), ring.CODES[-1]))
    print(f"tune: {unit_hz:.5g} Hz a unit, n {n}, seed code {seed}", file=sys.stderr)
    code, freq = ring.trim_search(folder, variant(n, freq_hz), seed=seed)
    return [("n", n), ("code", code), ("freq_mhz", freq * 1e-6), ("freq_err_pct", 100 * (freq / freq_hz - 1))]


# COMMANDS

COMMANDS = {
    "osc": osc,
    "startup_ramp": lambda folder, setup: startup(folder, setup, "ramp"),
    "startup_en": lambda folder, setup: startup(folder, setup, "en"),
    "startup_offset_ramp": lambda folder, setup: startup(folder, setup, "ramp", planted=1),
    "startup_offset_en": lambda folder, setup: startup(folder, setup, "en", planted=1),
    "agc": agc,
    "trim": trim,
    "agc_loop": lambda folder, setup: loops.agc_probe(folder, variant=setup),
    "ol": lambda folder, setup: (None, ring.ol_bench(folder, setup)),
}


def run(argv):
    folder = Path(ring.environment("SIGNOFF_DIR"))
    if argv[1] == "tune":
        return None, tune(folder, float(ring.environment("SIGNOFF_FREQ_MHZ")) * 1e6)
    return COMMANDS[argv[1]](folder, variant(int(argv[2])))


def main(argv):
    usage = f"usage: python3 -m tabby_quad.wide {{{','.join(COMMANDS)}}} N, or tune (--at freq_mhz=F)"
    if not ((len(argv) == 3 and argv[1] in COMMANDS and argv[2].isdigit())
            or (len(argv) == 2 and argv[1] == "tune")):
        print(usage, file=sys.stderr)
        return 2
    try:
        code, figures = run(argv)
    except ValueError as error:
        print(f"error: wide {' '.join(argv[1:])}: {error}", file=sys.stderr)
        return 1
    ring.print_figures(code, figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
