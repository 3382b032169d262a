"""Trim search and frequency drift on the closed-loop ring (signoff command benches).

`python3 -m tabby_quad.ring trim` prints code and freq_err_pct at 27 C and 3.3 V;
`python3 -m tabby_quad.ring drift` trims the same way, then runs the held code at
the corner's temperature and supply and prints freq_dev_pct.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure, post
from .measure import MeasureError
from .rawfile import read_raw

ROOT = Path(__file__).resolve().parent.parent
TARGET_HZ = 1.0e6
FIXED_UNITS = 57
CODES = range(32)
TRIM_TEMP = 27.0
TRIM_VDD = 3.3


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def corner_header():
    """The corner's header without its temperature and supply, which each run sets."""
    lines = Path(environment("SIGNOFF_HEADER")).read_text().splitlines()
    kept = [line for line in lines
            if not line.lower().startswith(".temp") and not line.lower().startswith(".param vdd")]
    return "\n".join(kept)


def deck(name, code, temp, vdd, body):
    return f"""* {name}
{corner_header()}
.temp {temp}
.param vdd={vdd}
.include {environment("SIGNOFF_NETLIST")}
.include {ROOT}/spice/tq_core.spice
.include {ROOT}/spice/tq_top.spice
.include {ROOT}/benches/ring_fixture.sp
.include {ROOT}/benches/gen/op_hints.inc
.param code={code}
Vsup vsrc 0 {{vdd}}
Rsup vsrc vdd 1
Ven ensrc 0 {{vdd}}
Ren ensrc en 1k
{body}
.end
"""


CLOSED_LOOP = """Ikick xdut.a xdut.b dc 0 pwl(0 0 0.1u 1u 1u 1u 1.1u 0)
.save v(ip) v(in) v(qp) v(qn)
.control
set filetype=binary
tran 10n 100u 50u 10n
write {name}.raw
.endc"""

def bench_deck(name, bench, code, temp, vdd):
    """A plain bench deck of benches/ run at this corner, temperature, supply and code."""
    body = (ROOT / "benches" / bench).read_text().split("\n", 1)[1].replace("$ROOT", str(ROOT))
    body, count = re.subn(r"^\.param code=\d+$", f".param code={code}", body, flags=re.M)
    if count != 1:
        raise MeasureError(f"benches/{bench} has no single .param code line")
    return f"""* {name}
{corner_header()}
.temp {temp}
.param vdd={vdd}
.include {environment("SIGNOFF_NETLIST")}
{body}"""


def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                            text=True, timeout=3600)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on {name} (exit {result.returncode}), see {log}")


def closed_loop_freq(folder, code, temp, vdd):
    name = f"ring_code{code}_{temp:g}C_{vdd:g}V".replace("-", "m").replace(".", "p")
    simulate(folder, name, deck(name, code, temp, vdd, CLOSED_LOOP.format(name=name)))
    vectors = read_raw(folder / f"{name}.raw")
    t = post.vector(vectors, "time")
    if t[-1] < 99.9e-6:
        raise MeasureError(f"{name} stopped at {t[-1] * 1e6:.1f} us")
    vi = post.vector(vectors, "v(ip)") - post.vector(vectors, "v(in)")
    vq = post.vector(vectors, "v(qp)") - post.vector(vectors, "v(qn)")
    fit = measure.fit_quadrature(t, vi, vq, cycles=25)
    print(f"closed loop code {code} at {temp:g} C {vdd:g} V: {fit.freq_hz * 1e-6:.5f} MHz", file=sys.stderr)
    return fit.freq_hz


def open_loop_freq(folder, code, temp, vdd):
    simulate(folder, "ol_seed", bench_deck("ol_seed", "ol.sp", code, temp, vdd))
    freq = post.f180(*post.stage_responses(folder))[0]
    print(f"open loop code {code}: f180 {freq * 1e-6:.5f} MHz", file=sys.stderr)
    return freq


def predicted_code(code, freq):
    """Code that puts the ring on target, as I_F and f scale with FIXED_UNITS + code."""
    ideal = (FIXED_UNITS + code) * TARGET_HZ / freq - FIXED_UNITS
    return int(min(max(round(ideal), CODES[0]), CODES[-1]))


def trim_search(folder):
    """Open-loop seed, then closed-loop runs of the code and its neighbour toward target."""
    seed = predicted_code(16, open_loop_freq(folder, 16, TRIM_TEMP, TRIM_VDD))
    runs = {seed: closed_loop_freq(folder, seed, TRIM_TEMP, TRIM_VDD)}
    refined = predicted_code(seed, runs[seed])
    if refined != seed:
        runs[refined] = closed_loop_freq(folder, refined, TRIM_TEMP, TRIM_VDD)
    latest = refined
    step = -1 if runs[latest] > TARGET_HZ else 1
    neighbour = latest + step
    if neighbour in CODES and neighbour not in runs:
        runs[neighbour] = closed_loop_freq(folder, neighbour, TRIM_TEMP, TRIM_VDD)
    best = min(runs, key=lambda c: abs(runs[c] - TARGET_HZ))
    return best, runs[best]


def main(argv):
    if len(argv) != 2 or argv[1] not in ("trim", "drift"):
        print("usage: python3 -m tabby_quad.ring {trim,drift}", file=sys.stderr)
        return 2
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        code, freq = trim_search(folder)
        if argv[1] == "trim":
            print(f"code = {code}")
            print(f"freq_err_pct = {100 * (freq / TARGET_HZ - 1):.4f}")
        else:
            temp = float(environment("SIGNOFF_TEMP"))
            vdd = float(environment("SIGNOFF_VDD"))
            held = closed_loop_freq(folder, code, temp, vdd)
            print(f"code = {code}")
            print(f"freq_dev_pct = {100 * (held / TARGET_HZ - 1):.4f}")
    except (MeasureError, subprocess.TimeoutExpired) as error:
        print(f"error: {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
