import json
import os
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import model, post, ring, wide
from .measure import MeasureError

CODE = model.CODE
ROW_COARSE = (2, 8, 15)  # closed loop against the model at each
REFERENCE_COARSE = 8     # the 1 MHz ring
IDAC_REFERENCE_UA = 5.0  # the idac deck's own reference, which stands for n = 8
NPN_UNIT_UA = 1.8        # the npn_vt deck's own unit current, the low-pass pair's at n = 8
IDAC_REFERENCE = re.compile(r"^(Iref reference 0 )5u$", re.M)
IDAC_GUARDS = re.compile(r"^if .*< 1u.*$", re.M)  # its floors for a live output and reference
F180_TOLERANCE = 0.002
RECORD = "model_wide.json"


@dataclass(frozen=True)
class Coarse:
    n: int
    stages: list
    attenuation: float
    currents: np.ndarray  # A, I_F of every fine code at this n
    nvt: float            # V
    f180: float           # Hz, the wide_ol deck's own at code 16
    plain: list = None    # the stages as the 1 MHz model fits them, at the reference n only


# BLOCK RUNS AT ONE COARSE CODE

def coarse_list(text):
    """Coarse codes from '1-15', '2,8,15' or a mix; an empty text gives none."""
    found = set()
    for part in filter(None, (word.strip() for word in text.split(","))):
        bounds = re.fullmatch(r"(\d+)(?:-(\d+))?", part)
        if not bounds:
            raise MeasureError(f"'{part}' is not a coarse code or a range of them")
        low, high = int(bounds.group(1)), int(bounds.group(2) or bounds.group(1))
        if low > high or low not in wide.COARSE or high not in wide.COARSE:
            raise MeasureError(f"'{part}' is outside {wide.COARSE[0]} to {wide.COARSE[-1]}")
        found.update(range(low, high + 1))
    return sorted(found)


def scaled_idac(deck, n):
    """The idac deck with its reference at n/8 of its own 5 uA.

    Its 1 uA floors for a live output and reference scale alike, because at n = 1
    the reference itself is 0.625 uA.
    """
    scale = n / REFERENCE_COARSE
    deck, count = IDAC_REFERENCE.subn(rf"\g<1>{IDAC_REFERENCE_UA * scale:.6g}u", deck)
    if count != 1:
        raise MeasureError("the idac deck has no single 'Iref reference 0 5u' line")
    deck, count = IDAC_GUARDS.subn(lambda line: line.group(0).replace("< 1u", f"< {scale:.6g}u"), deck)
    if count != 2:
        raise MeasureError(f"the idac deck has {count} lines with a 1 uA floor, not 2")
    return deck


def coarse_runs(folder, n, temp, vdd):
    """wide_ol at code 16, idac and npn_vt, each at the current that coarse code n sets."""
    setup = wide.variant(n)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    ring.ol_run(folder, CODE, temp, vdd, variant=setup)
    stages, attenuation = model.fit_stages(folder, setup.target_hz, lead=True)
    plain = model.fit_stages(folder, setup.target_hz)[0] if n == REFERENCE_COARSE else None
    measured = post.f180(*post.stage_responses(folder), centre_hz=setup.target_hz)[0]
    fitted = model.ring_frequency(stages)
    if abs(fitted / measured - 1) > F180_TOLERANCE:
        raise MeasureError(f"n = {n}: the fitted stages give {fitted * 1e-6:.5f} MHz, "
                           f"the wide_ol deck {measured * 1e-6:.5f} MHz")

    ring.simulate(folder, "idac", scaled_idac(ring.bench_deck("idac", "idac.sp", None, temp, vdd), n))
    currents = model.idac_currents(folder / "idac.log")

    unit = (("iunit", f"{NPN_UNIT_UA * n / REFERENCE_COARSE:.6g}u"),)
    ring.simulate(folder, "npn_vt", ring.bench_deck("npn_vt", "npn_vt.sp", None, temp, vdd, params=unit))
    nvt = post.log_value(folder / "npn_vt.log", "nvt_mv") * 1e-3
    return Coarse(n, stages, attenuation, currents, nvt, measured, plain)


# MODEL

def excess_deg(stage, freq):
    """Phase of a stage beyond its first-order all-pass at freq."""
    return float(np.degrees(stage.phase(freq) + 2 * np.arctan(2 * np.pi * freq * stage.tau)))


def scaled_stages(reference, n):
    """The 1 MHz model's stages at the reference n with tau scaled by I_F alone (n/8), their excess phase kept."""
    if reference.plain is None:
        raise MeasureError(f"n = {reference.n} has no stages fitted as the 1 MHz model fits them")
    return [replace(stage, tau=stage.tau * reference.n / n) for stage in reference.plain]


def amplitude_at(n, amplitudes):
    """Ring amplitude at n, interpolated in n between the closed-loop runs and held beyond them."""
    if not amplitudes:
        raise MeasureError("no closed-loop amplitude")
    known = sorted(amplitudes)
    return float(np.interp(n, known, [amplitudes[k] for k in known]))


def worst(errors):
    """(n, error) of the largest magnitude; a tie goes to the lower n."""
    if not errors:
        raise MeasureError("no error to compare")
    n = min(errors, key=lambda k: (-abs(errors[k]), k))
    return n, errors[n]


def coarse_model(blocks, amplitudes):
    """Per coarse code: amplitude factor, the 32-code sweep and the excess phase at code 16."""
    found = {}
    for n, coarse in blocks.items():
        amplitude = amplitude_at(n, amplitudes)
        factor = model.amplitude_factor(amplitude, coarse.attenuation, coarse.nvt)
        frequencies = model.sweep(coarse.stages, coarse.currents, factor)
        found[n] = {
            "amplitude_vpp": amplitude,
            "amplitude_from": "closed loop" if n in amplitudes else "interpolated in n",
            "factor": factor,
            "sweep": frequencies,
            "tau_ns": [stage.tau * 1e9 for stage in coarse.stages],
            "excess_deg": [excess_deg(stage, frequencies[CODE]) for stage in coarse.stages],
            "f180_hz": coarse.f180,
        }
    return found


def comparison(blocks, found, rings):
    """Model against closed loop at code 16, and the reference stages scaled by I_F alone."""
    reference = blocks[REFERENCE_COARSE]
    rows = {}
    for n, ring_hz in rings.items():
        model_hz = found[n]["sweep"][CODE]
        scaled_hz = model.ring_frequency(scaled_stages(reference, n), found[n]["factor"])
        rows[n] = {"model_hz": float(model_hz), "ring_hz": float(ring_hz),
                   "err_pct": 100 * (model_hz / ring_hz - 1), "scaled_err_pct": 100 * (scaled_hz / ring_hz - 1),
                   "scaled_excess_deg": [excess_deg(stage, model_hz) for stage in reference.plain]}
    return rows


# RECORDS

def record(corner, run, commit, found, rows):
    worst_n, error = worst({n: row["err_pct"] for n, row in rows.items()})
    return {
        "corner": corner, "source": "model", "run": run, "commit": commit,
        "freq_err_pct": error, "worst_n": worst_n,
        "rows": {str(n): row for n, row in sorted(rows.items())},
        "coarse": {str(n): {**entry, "sweep": [[c, float(f)] for c, f in enumerate(entry["sweep"])]}
                   for n, entry in sorted(found.items())},
    }


def figures(found, rows, blocks):
    listed = [("freq_err_pct", worst({n: row["err_pct"] for n, row in rows.items()})[1])]
    for n, row in sorted(rows.items()):
        listed += [(f"model_n{n}_mhz", row["model_hz"] * 1e-6), (f"ring_n{n}_mhz", row["ring_hz"] * 1e-6),
                   (f"err_n{n}_pct", row["err_pct"]), (f"scaled_err_n{n}_pct", row["scaled_err_pct"]),
                   (f"amp_n{n}_mvpp", found[n]["amplitude_vpp"] * 1e3)]
    reference = sum(stage.tau for stage in blocks[REFERENCE_COARSE].stages)
    for n, entry in sorted(found.items()):
        listed += [(f"f180_n{n}_mhz", entry["f180_hz"] * 1e-6),
                   (f"tau_n{n}_ns", float(np.mean(entry["tau_ns"]))),
                   (f"tau_scale_n{n}", float(np.sum(entry["tau_ns"])) * 1e-9 * n / REFERENCE_COARSE / reference),
                   (f"excess_n{n}_deg", float(np.mean(entry["excess_deg"]))),
                   (f"code0_n{n}_mhz", entry["sweep"][0] * 1e-6),
                   (f"code31_n{n}_mhz", entry["sweep"][-1] * 1e-6)]
    return listed


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m tabby_quad.wide_model (WIDE_MODEL_COARSE=1-15 adds coarse codes to the sweep)",
              file=sys.stderr)
        return 2
    try:
        folder = Path(ring.environment("SIGNOFF_DIR"))
        temp, vdd = ring.corner()
        coarse = sorted(set(ROW_COARSE) | set(coarse_list(os.environ.get("WIDE_MODEL_COARSE", ""))))
        blocks = {n: coarse_runs(folder / f"n{n}", n, temp, vdd) for n in coarse}
        rings, amplitudes = {}, {}
        for n in ROW_COARSE:
            rings[n], amplitudes[n] = model.ring_amplitude(folder / f"n{n}", temp, vdd, wide.variant(n))
        found = coarse_model(blocks, amplitudes)
        rows = comparison(blocks, found, rings)
    except MeasureError as error:
        print(f"error: wide_model: {error}", file=sys.stderr)
        return 1

    run = os.environ.get("MODEL_RUN", f"signoff bench wide_model at {temp:g} C, {vdd:g} V")
    text = record(os.environ.get("SIGNOFF_CORNER", "unknown"), run, model.commit(), found, rows)
    (folder / RECORD).write_text(json.dumps(text, indent=1) + "\n")
    for name, value in figures(found, rows, blocks):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
