import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
W0 = 2 * np.pi * 1e6


def run_bench(folder, bench, **params):
    """A buffer bench on the stand-in tq_buf, with these parameters on it."""
    body = (ROOT / "benches" / bench).read_text().split("\n", 1)[1]
    values = " ".join(f"{name}={value}" for name, value in params.items())
    body, count = re.subn(r"^(X1 .* tq_buf)$", rf"\1 {values}", body, flags=re.M)
    assert count == 1
    deck = folder / "buf_stub.sp"
    deck.write_text(f"* {bench} on a stand-in buffer\n.param vdd=3.3\n"
                    + (CASES / "buf_stub.spice").read_text() + body)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M):
        figures.setdefault(name, []).append(float(value))
    return figures, result.stdout


def cmim(side):
    return 1.5e-3 * side ** 2 + 8e-11 * 2 * side


def lag_deg(r, c):
    return np.degrees(np.arctan(W0 * r * c))


# LOAD SKEW

@pytest.mark.parametrize("ri, rq", [(5e3, 5e3), (5.2e3, 4.8e3), (4.8e3, 5.2e3)])
def test_load_skew_of_rc_followers(tmp_path, ri, rq):
    figures, _ = run_bench(tmp_path, "load_skew.sp", ri=ri, rq=rq)
    c_i = cmim(36.5e-6)
    c_q = c_i + cmim(5e-6)
    step = 100 * (c_q - c_i) / c_i
    assert figures["load_step_pct"] == [pytest.approx(step, rel=1e-4)]
    assert figures["load_pf"] == [pytest.approx(c_i * 1e12, rel=1e-4)]
    expected = (lag_deg(rq, c_q) - lag_deg(ri, c_i)) / step
    assert figures["load_skew_deg_per_pct"] == [pytest.approx(expected, abs=2e-5)]
    if ri == rq:
        # one pole: d(lag)/d(ln C) = sin(2 lag)/2 in radians
        lag = np.arctan(W0 * ri * c_i)
        assert expected == pytest.approx(np.degrees(np.sin(2 * lag) / 2) / 100, rel=0.02)


def test_load_skew_sign_follows_the_lagging_side(tmp_path):
    high, _ = run_bench(tmp_path, "load_skew.sp", ri=4.8e3, rq=5.2e3)
    low, _ = run_bench(tmp_path, "load_skew.sp", ri=5.2e3, rq=4.8e3)
    assert high["load_skew_deg_per_pct"][0] > 0.08
    assert low["load_skew_deg_per_pct"][0] < -0.005


@pytest.mark.parametrize("gq", [0.2, -1])
def test_load_skew_of_a_dead_or_swapped_q_pair_gives_no_figure(tmp_path, gq):
    figures, out = run_bench(tmp_path, "load_skew.sp", gq=gq)
    assert "load_skew_deg_per_pct" not in figures
    assert "error: pin gains" in out


# BUFFER AT THE RING LEVEL

@pytest.mark.parametrize("ri, rq", [(5e3, 5.5e3), (5.5e3, 5e3)])
def test_buf_ac_lag_and_skew_of_rc_followers(tmp_path, ri, rq):
    figures, _ = run_bench(tmp_path, "buf_ac.sp", ri=ri, rq=rq)
    c = cmim(36.5e-6)
    assert figures["lag_deg"] == [pytest.approx(lag_deg(ri, c), abs=0.01), pytest.approx(lag_deg(rq, c), abs=0.01)]
    assert figures["lag_skew_deg"] == [pytest.approx(lag_deg(rq, c) - lag_deg(ri, c), abs=0.005)]
    gains = [1 / np.hypot(1, W0 * r * c) for r in (ri, rq)]
    assert figures["gain"] == [pytest.approx(g, rel=1e-3) for g in gains]
    assert max(figures["thd_pct"]) < 0.01


@pytest.mark.parametrize("vce", [(0.8, 0.7, 0.6, 0.5), (0.5, 0.6, 0.7, 0.8), (0.7, 0.8, 0.5, 0.6)])
def test_buf_ac_picks_the_largest_and_smallest_vce(tmp_path, vce):
    figures, _ = run_bench(tmp_path, "buf_ac.sp", **dict(zip(("cip", "cin", "cqp", "cqn"), vce)))
    assert figures["vce_max_v"] == [pytest.approx(0.8, abs=1e-6)]
    assert figures["vce_min_v"] == [pytest.approx(0.5, abs=1e-6)]
