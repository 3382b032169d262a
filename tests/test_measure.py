import numpy as np
import pytest

import quadrature
from tabby_quad import measure
from tabby_quad.measure import MeasureError


def fit(case, swap=False, **kwargs):
    t, vi, vq = quadrature.record(case, **kwargs)
    if swap:
        vi, vq = vq, vi
    return measure.fit_quadrature(t, vi, vq, cycles=50)


# PHASE

def test_lead_of_0p3_degree_is_recovered():
    result = fit("lead_0p3")
    assert result.phase_err_deg == pytest.approx(0.3, abs=0.01)
    assert result.lead_deg == pytest.approx(90.3, abs=0.01)


def test_lag_of_0p3_degree_has_the_other_sign():
    assert fit("lag_0p3").phase_err_deg == pytest.approx(-0.3, abs=0.01)


def test_swapped_i_and_q_flip_the_sign_and_fail_quadrature():
    straight = fit("lead_0p3")
    swapped = fit("lead_0p3", swap=True)
    assert swapped.lead_deg == pytest.approx(-straight.lead_deg, abs=0.01)
    assert measure.check_quadrature(straight, 1.0) == pytest.approx(0.3, abs=0.01)
    with pytest.raises(MeasureError):
        measure.check_quadrature(swapped, 1.0)


def test_frequency_is_recovered():
    assert fit("lead_0p3").freq_hz == pytest.approx(1.0e6, rel=1e-6)
    assert fit("lead_0p3", freq_hz=1.013e6).freq_hz == pytest.approx(1.013e6, rel=1e-6)


# AMPLITUDE AND DISTORTION

def test_amplitude_is_peak_to_peak_of_the_fundamental():
    result = fit("lead_0p3")
    assert result.i.amp_pp == pytest.approx(0.100, abs=5e-5)
    assert result.q.amp_pp == pytest.approx(0.100, abs=5e-5)
    assert result.i.offset == pytest.approx(0.002, abs=1e-6)
    assert result.q.offset == pytest.approx(-0.002, abs=1e-6)


def test_amplitude_off_by_two_in_both_orders():
    q_half = fit("q_half")
    i_half = fit("i_half")
    assert q_half.q.amp_pp == pytest.approx(0.050, abs=5e-5)
    assert q_half.amp_match_db == pytest.approx(6.0206, abs=0.005)
    assert i_half.i.amp_pp == pytest.approx(0.050, abs=5e-5)
    assert i_half.amp_match_db == pytest.approx(-6.0206, abs=0.005)


def test_third_harmonic_of_one_percent():
    result = fit("third_1pct")
    assert result.i.thd_pct == pytest.approx(1.0, abs=0.01)
    assert result.q.thd_pct < 0.01
    assert result.i.amp_pp == pytest.approx(0.100, abs=5e-5)


# BAD RECORDS

def test_truncated_record_is_rejected():
    t, vi, vq = quadrature.record("lead_0p3", cycles=30)
    with pytest.raises(MeasureError, match="fewer than 50"):
        measure.fit_quadrature(t, vi, vq, cycles=50)


@pytest.mark.parametrize("damage", ["empty", "nan", "short_q", "time_back", "flat", "text"])
def test_damaged_record_is_rejected(damage):
    t, vi, vq = quadrature.record("lead_0p3")
    if damage == "empty":
        t, vi, vq = np.array([]), np.array([]), np.array([])
    elif damage == "nan":
        vi = vi.copy()
        vi[len(vi) // 2] = np.nan
    elif damage == "short_q":
        vq = vq[:-10]
    elif damage == "time_back":
        t = t.copy()
        t[100], t[101] = t[101], t[100]
    elif damage == "flat":
        vi = np.zeros_like(vi)
    elif damage == "text":
        vi = ["garbled"] * len(t)
    with pytest.raises((MeasureError, ValueError)):
        measure.fit_quadrature(t, vi, vq, cycles=50)


def test_growing_envelope_is_not_a_steady_sine():
    t, vi, vq = quadrature.record("lead_0p3")
    grow = np.exp((t - t[-1]) / 20e-6)
    with pytest.raises(MeasureError, match="steady"):
        measure.fit_quadrature(t, vi * grow, vq * grow, cycles=50)


# ENVELOPE, SETTLING AND DECAY

def test_cycle_envelope_gives_peak_to_peak():
    t, vi, _ = quadrature.record("lead_0p3", cycles=10)
    centres, pp = measure.cycle_envelope(t, vi)
    assert pp.size >= 8
    assert np.allclose(pp, 0.100, atol=2e-4)


def test_settle_time_of_an_exponential():
    tau = 10e-6
    t = np.linspace(0, 200e-6, 20001)
    x = 1.0 - np.exp(-t / tau)
    assert measure.settle_time(t, x, 1.0, 0.05) == pytest.approx(tau * np.log(20), rel=1e-3)
    assert measure.settle_time(t, x, 1.0, 0.05, t0=5e-6) == pytest.approx(tau * np.log(20) - 5e-6, rel=1e-3)


def test_settle_time_fails_when_the_record_ends_outside():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        measure.settle_time(t, np.linspace(0, 0.5, 11), 1.0)


def test_latest_picks_the_worst_in_both_orders():
    assert measure.latest([20.0, 35.0]) == 35.0
    assert measure.latest([35.0, 20.0]) == 35.0
    with pytest.raises(MeasureError):
        measure.latest([])


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_decay_ratio_of_a_damped_cosine(sign):
    ratio = 0.2
    omega = 2 * np.pi * 20e3
    tau = np.pi / (omega * np.log(1 / ratio))
    t = np.linspace(0, 400e-6, 40001)
    x = 1.0 + sign * 0.3 * np.exp(-t / tau) * np.sin(omega * t)
    assert measure.decay_ratio(t, x, 1.0) == pytest.approx(ratio, rel=0.01)


def test_decay_ratio_is_zero_without_overshoot_and_ignores_ripple():
    t = np.linspace(0, 100e-6, 10001)
    x = 1.0 + 0.3 * np.exp(-t / 10e-6) + 1e-4 * np.sin(2 * np.pi * 4e6 * t)
    assert measure.decay_ratio(t, x, 1.0, floor=3e-4) == 0.0
    with pytest.raises(MeasureError):
        measure.decay_ratio(t, np.ones_like(t), 1.0, floor=1e-3)


def test_decay_ratio_least_drops_only_small_later_excursions():
    ratio = 0.3
    omega = 2 * np.pi * 20e3
    tau = np.pi / (omega * np.log(1 / ratio))
    t = np.linspace(0, 400e-6, 40001)
    x = 1.0 + 0.01 * np.exp(-t / tau) * np.sin(omega * t)
    # first excursion 5.9e-3, second 1.8e-3: kept under a least of 1e-3, dropped under 2.5e-3
    assert measure.decay_ratio(t, x, 1.0, least=1e-3) == pytest.approx(ratio, rel=0.02)
    assert measure.decay_ratio(t, x, 1.0, least=2.5e-3) == 0.0


def test_running_mean():
    assert np.allclose(measure.running_mean([1, 2, 3, 4, 5], 3), [2, 3, 4])
    with pytest.raises(MeasureError):
        measure.running_mean([1, 2], 3)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_decay_ratio_skips_a_small_lobe_ahead_of_the_excursion(sign):
    # one cycle 0.26 % the wrong way at the step, then a 7 % overdamped excursion
    t = np.linspace(0, 100e-6, 10001)
    x = 1.0 + sign * 0.07 * (np.exp(-t / 10e-6) - np.exp(-t / 1e-6))
    x[t < 1e-6] = 1.0 - sign * 0.0026
    assert measure.decay_ratio(t, x, 1.0, floor=1e-4, least=5e-3) == 0.0
    assert measure.decay_ratio(t, x, 1.0, floor=1e-4) > 10.0


def test_decay_ratio_with_every_lobe_under_least_is_zero():
    t = np.linspace(0, 100e-6, 10001)
    x = 1.0 + 0.002 * np.exp(-t / 10e-6) * np.cos(2 * np.pi * 50e3 * t)
    assert measure.decay_ratio(t, x, 1.0, floor=1e-4, least=5e-3) == 0.0
    assert measure.decay_ratio(t, x, 1.0, floor=1e-4) > 0.1
