import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
EMITTER_KOHM = 24.0 + 25.0  # rppd degeneration plus r_e at 1 uA


def kit_header():
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    libs = [("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
            ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ")]
    missing = [name for name, _ in libs if not (models / name).is_file()]
    assert not missing, f"kit models not found: {missing}"
    lines = [f".lib {models / name} {section}" for name, section in libs]
    return "\n".join(lines + [".option seed=1 reltol=1e-4 method=gear gmin=1e-10", ".temp 27", ".param vdd=3.3"])


def spiceinit():
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    return "\n".join(lines) + "\n"


def plant(body, detector, millivolts):
    """Adds a differential input offset to one detector of the three offset instances."""
    counts = []
    for side, sign in (("p", 1), ("n", -1)):
        body, count = re.subn(
            rf"^(V{detector}[345]{side} \S+ ring dc )(\S+)",
            lambda match: f"{match.group(1)}{float(match.group(2)) + sign * millivolts / 2000:.6f}",
            body, flags=re.M)
        counts.append(count)
    assert counts == [3, 3]
    return body


def run_bench(folder, body):
    deck = folder / "agc_det.sp"
    deck.write_text("* agc_det on the kit at tt\n" + kit_header() + "\n"
                    + f".include {ROOT / 'spice' / 'tq_agc.spice'}\n" + body)
    (folder / ".spiceinit").write_text(spiceinit())
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    return result.returncode, figures, result.stdout + result.stderr


def bench_body():
    return (ROOT / "benches" / "agc_det.sp").read_text().split("\n", 1)[1]


@pytest.mark.parametrize("plant_i, plant_q", [(4.0, -2.0), (-2.0, 4.0)])
def test_planted_input_offset_reads_as_its_current(tmp_path, plant_i, plant_q):
    body = plant(plant(bench_body(), "i", plant_i), "q", plant_q)
    code, figures, log = run_bench(tmp_path, body)
    assert code == 0, log

    # a shift v of the differential input reads as v/(R + r_e)
    for name, millivolts in (("offset_i_na", plant_i), ("offset_q_na", plant_q)):
        expected = 1e3 * millivolts / EMITTER_KOHM
        assert figures[name] == pytest.approx(expected, abs=0.2 * abs(expected) + 8.0), name


def test_missing_offset_instance_fails(tmp_path):
    body, count = re.subn(r"^X4 .* tq_agc$", "", bench_body(), flags=re.M)
    assert count == 1
    code, figures, log = run_bench(tmp_path, body)
    assert code != 0
    assert "offset_i_na" not in figures
