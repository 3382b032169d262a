import numpy as np
import pytest

import records
from tabby_quad import loops
from tabby_quad.measure import MeasureError

F = np.logspace(3, 8, 51)
S = 2j * np.pi * F

# A KNOWN LOOP
# An inverting amplifier of gain A (one pole) drives node x through Zo; node y,
# on the far side of the probe, is the amplifier's input with Zi (R parallel C).
A = 200.0 / (1 + S / (2 * np.pi * 1e5))
ZO = 5e3 * np.ones_like(S)
ZI = 1.0 / (1 / 20e3 + S * 2e-12)
EXPECTED = A * ZI / (ZI + ZO)


def solve(current_sign=1.0):
    """v(x), v(y) with 1 V across the probe (y above x), and i(vz) with 1 A into y."""
    # voltage injection: vy - vx = 1, (-A vy - vx) / Zo = vy / Zi
    vy = 1.0 / (1.0 + A + ZO / ZI)
    vx = vy - 1.0
    # current injection: the probe shorts x to y; c flows from y through vz to x
    v = current_sign * ZI * ZO / (ZO + ZI * (1.0 + A))
    c = v * (1.0 + A) / ZO
    return vx, vy, c


def write_single(folder, name="loop", current_sign=1.0, swap=False):
    vx, vy, c = solve(current_sign)
    if swap:
        vx, vy = vy, vx
    records.write_raw(folder / f"{name}_v.raw", {"frequency": F + 0j, "v(x)": vx, "v(y)": vy},
                      plotname="AC Analysis")
    records.write_raw(folder / f"{name}_i.raw", {"frequency": F + 0j, "i(vz)": c},
                      plotname="AC Analysis")


def write_differential(folder, name="pair", current_sign=1.0, swap=False, common=0.3 + 0.1j):
    vx, vy, c = solve(current_sign)
    if swap:
        vx, vy = vy, vx
    voltages = {"frequency": F + 0j, "v(xp)": vx + common, "v(xn)": -vx + common,
                "v(yp)": vy + common, "v(yn)": -vy + common}
    currents = {"frequency": F + 0j, "i(vzp)": c + 0.2 * common, "i(vzn)": -c + 0.2 * common}
    records.write_raw(folder / f"{name}_v.raw", voltages, plotname="AC Analysis")
    records.write_raw(folder / f"{name}_i.raw", currents, plotname="AC Analysis")


# BOTH PROBES
# The single-ended probe reads loop_v.raw / loop_i.raw, the differential one pair_v.raw / pair_i.raw.

PROBES = {"single": (write_single, loops.single_ended, "loop"),
          "differential": (write_differential, loops.differential, "pair")}


@pytest.mark.parametrize("kind", PROBES)
def test_probe_gives_a_zi_over_zi_plus_zo(tmp_path, kind):
    write, read, name = PROBES[kind]
    write(tmp_path)
    f, t = read(tmp_path, name)
    assert np.allclose(f, F)
    assert np.allclose(t, EXPECTED, rtol=1e-6)


@pytest.mark.parametrize("kind", PROBES)
@pytest.mark.parametrize("damage", [{"current_sign": -1.0}, {"swap": True}])
def test_probe_with_reversed_current_or_swapped_nodes_is_wrong(tmp_path, kind, damage):
    write, read, name = PROBES[kind]
    write(tmp_path, **damage)
    _, t = read(tmp_path, name)
    assert not np.allclose(t, EXPECTED, rtol=1e-2)


def test_single_ended_margin_of_the_known_loop(tmp_path):
    write_single(tmp_path)
    freq, pm = loops.margin(*loops.single_ended(tmp_path, "loop"))
    k = np.argmin(np.abs(np.abs(EXPECTED) - 1))
    assert freq == pytest.approx(F[k], rel=0.15)
    # one pole from A and one from Zi against Zo: well under 90 degrees, well over 0
    assert 20.0 < pm < 90.0


def test_single_ended_without_the_current_run_fails(tmp_path):
    write_single(tmp_path)
    (tmp_path / "loop_i.raw").unlink()
    with pytest.raises((MeasureError, FileNotFoundError)):
        loops.single_ended(tmp_path, "loop")


def test_differential_without_a_vector_fails(tmp_path):
    vx, vy, c = solve()
    records.write_raw(tmp_path / "pair_v.raw", {"frequency": F + 0j, "v(xp)": vx, "v(xn)": -vx, "v(yp)": vy},
                      plotname="AC Analysis")
    records.write_raw(tmp_path / "pair_i.raw", {"frequency": F + 0j, "i(vzp)": c, "i(vzn)": -c},
                      plotname="AC Analysis")
    with pytest.raises(MeasureError):
        loops.differential(tmp_path, "pair")
