import numpy as np
import pytest

from tabby_quad import post, ring
from tabby_quad.measure import MeasureError


def stages(tau1, tau2, gain1=1.0, gain2=1.0):
    f = np.linspace(0.5e6, 1.7e6, 401)
    s = 2j * np.pi * f
    h1 = gain1 * (1 - s * tau1) / (1 + s * tau1)
    h2 = gain2 * (1 - s * tau2) / (1 + s * tau2)
    return f, h1, h2


def tau_for(phase_deg, freq=1e6):
    """tau of a first-order all-pass with this phase at freq."""
    return np.tan(np.radians(-phase_deg) / 2) / (2 * np.pi * freq)


def test_matched_stages_have_no_error():
    tau = tau_for(-90.0)
    freq, phase1, phase2, db1, db2 = post.f180(*stages(tau, tau))
    assert freq == pytest.approx(1e6, rel=1e-4)
    assert phase1 == pytest.approx(-90.0, abs=0.01)
    assert 0.5 * (phase2 - phase1) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_known_phase_split_in_both_orders(order):
    # stage 1 at -90.4 and stage 2 at -89.6 degrees at 1 MHz: I leads Q by 90.4
    tau1, tau2 = tau_for(-90.0 - 0.4 * order), tau_for(-90.0 + 0.4 * order)
    freq, phase1, phase2, _, _ = post.f180(*stages(tau1, tau2))
    assert freq == pytest.approx(1e6, rel=1e-3)
    assert 0.5 * (phase2 - phase1) == pytest.approx(0.4 * order, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_amplitude_match_in_both_orders(order):
    tau = tau_for(-90.0)
    gain1, gain2 = (1.0, 2.0) if order == 1 else (2.0, 1.0)
    *_, db1, db2 = post.f180(*stages(tau, tau, gain1, gain2))
    assert 0.5 * (db2 - db1) == pytest.approx(3.0103 * order, abs=0.001)


def test_no_crossing_fails():
    tau = tau_for(-30.0)
    with pytest.raises(MeasureError):
        post.f180(*stages(tau, tau))


def test_predicted_code_scales_with_the_mirror():
    assert ring.predicted_code(16, 1.0e6) == 16
    assert ring.predicted_code(16, (57 + 16) / (57 + 15) * 1e6) == 15
    assert ring.predicted_code(16, 0.8e6) == 31
    assert ring.predicted_code(16, 1.3e6) == 0


def growing_pair(tau_i, tau_q, final=0.1, freq=1e6, stop=150e-6):
    t = np.linspace(0, stop, int(stop * freq * 100) + 1)
    w = 2 * np.pi * freq
    vi = 0.5 * final * (1 - np.exp(-t / tau_i)) * np.cos(w * t)
    vq = 0.5 * final * (1 - np.exp(-t / tau_q)) * np.sin(w * t)
    return t, vi, vq


@pytest.mark.parametrize("order", [1, -1])
def test_startup_time_takes_the_later_channel(order):
    slow, fast = 10e-6, 4e-6
    tau_i, tau_q = (slow, fast) if order == 1 else (fast, slow)
    t, vi, vq = growing_pair(tau_i, tau_q)
    # 5 % band of an exponential approach: tau ln 20, plus half the 5-cycle average
    assert post.startup_time(t, vi, vq, 0.0) == pytest.approx(slow * np.log(20), abs=3e-6)


def test_startup_time_fails_without_oscillation():
    t = np.linspace(0, 150e-6, 15001)
    with pytest.raises(MeasureError):
        post.startup_time(t, np.zeros_like(t), np.zeros_like(t), 0.0)
