import numpy as np
import pytest

from tabby_quad import model
from tabby_quad.measure import MeasureError


def allpass(f, tau, delay):
    s = 2j * np.pi * f
    return (1 - s * tau) / (1 + s * tau) * np.exp(-s * delay)


def test_allpass_fit_recovers_tau_and_delay():
    f = np.linspace(0.6e6, 1.6e6, 121)
    tau, delay = model.fit_allpass(f, 0.2 * allpass(f, 160e-9, 3e-9))
    assert tau == pytest.approx(160e-9, rel=1e-6)
    assert delay == pytest.approx(3e-9, rel=1e-4)


def test_allpass_fit_rejects_a_low_pass():
    f = np.linspace(0.6e6, 1.6e6, 121)
    with pytest.raises(MeasureError):
        model.fit_allpass(f, 1 / (1 + 2j * np.pi * f * 160e-9))


def test_delay_fit():
    f = np.linspace(0.6e6, 1.6e6, 121)
    assert model.fit_delay(f, 5.5 * np.exp(-2j * np.pi * f * 6e-9)) == pytest.approx(6e-9, rel=1e-6)


def test_ring_frequency_of_ideal_stages():
    tau = 1 / (2 * np.pi * 1e6)
    assert model.ring_frequency(tau, 0.0) == pytest.approx(1e6, rel=1e-6)
    # a delay lowers the frequency, and a longer tau lowers it in proportion
    assert model.ring_frequency(tau, 5e-9) < 1e6
    assert model.ring_frequency(2 * tau, 0.0) == pytest.approx(0.5e6, rel=1e-6)


def test_amplitude_factor_is_small_and_grows_with_amplitude():
    small = model.amplitude_factor(27.0, 0.05)
    large = model.amplitude_factor(27.0, 0.10)
    assert 1.0 < small < large < 1.01
    assert model.amplitude_factor(-40.0) > model.amplitude_factor(105.0)
