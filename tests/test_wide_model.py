import json
from pathlib import Path

import numpy as np
import pytest

from records import write_raw
from tabby_quad import model, ring, wide_model
from tabby_quad.measure import MeasureError

TAU8 = 1 / (2 * np.pi * 1e6)  # ideal stages put n = 8, code 16 at 1 MHz
UNIT = 0.2e-6                 # I_U at n = 8


def stages(n, theta=0.0, delay=0.0):
    band = np.linspace(0.5e6, 1.7e6, 241) * n / 8
    return [model.Stage(TAU8 * 8 / n, theta, delay, band, np.zeros(band.size)) for _ in range(2)]


def coarse(n, theta=0.0, delay=0.0):
    currents = UNIT * (58 + np.arange(32)) * n / 8
    fitted = stages(n, theta, delay)
    return wide_model.Coarse(n, fitted, 0.2, currents, 0.02585, 0.0, fitted if n == 8 else None)


# KNOWN ANSWERS

def test_ideal_stages_follow_both_codes():
    blocks = {n: coarse(n) for n in (1, 2, 8, 15)}
    found = wide_model.coarse_model(blocks, {2: 0.0, 8: 0.0, 15: 0.0})
    for n in blocks:
        expected = 1e6 * n / 8 * (58 + np.arange(32)) / 74
        assert found[n]["sweep"] == pytest.approx(expected, rel=1e-6)
        assert found[n]["excess_deg"] == pytest.approx([0.0, 0.0], abs=1e-9)
    assert found[1]["amplitude_from"] == "interpolated in n"
    assert found[2]["amplitude_from"] == "closed loop"


@pytest.mark.parametrize("theta_deg", [3.0, -3.0])
def test_flat_excess_phase_moves_the_ring_as_expected(theta_deg):
    # 2 (-2 atan(w tau) + theta) = -180 deg, so w tau = tan(45 deg + theta / 2)
    theta = np.radians(theta_deg)
    found = wide_model.coarse_model({n: coarse(n, theta=theta) for n in (2, 8, 15)}, {8: 0.0})
    for n in (2, 8, 15):
        expected = np.tan(np.pi / 4 + theta / 2) / (2 * np.pi * TAU8 * 8 / n)
        assert found[n]["sweep"][16] == pytest.approx(expected, rel=1e-6)
        assert found[n]["excess_deg"] == pytest.approx([theta_deg, theta_deg], rel=1e-6)
    assert (found[8]["sweep"][16] > 1e6) == (theta_deg > 0)


def test_amplitude_slows_the_ring():
    blocks = {8: coarse(8)}
    small = wide_model.coarse_model(blocks, {8: 0.0})[8]["sweep"][16]
    large = wide_model.coarse_model(blocks, {8: 0.1})[8]["sweep"][16]
    assert large == pytest.approx(small / model.amplitude_factor(0.1, 0.2, 0.02585), rel=1e-6)


def test_scaled_stages_keep_the_reference_excess():
    delay = 20e-9
    blocks = {n: coarse(n, delay=delay) for n in (2, 8, 15)}
    found = wide_model.coarse_model(blocks, {2: 0.0, 8: 0.0, 15: 0.0})
    rings = {n: found[n]["sweep"][16] for n in (2, 8, 15)}
    rows = wide_model.comparison(blocks, found, rings)
    for n in (2, 8, 15):
        assert rows[n]["err_pct"] == pytest.approx(0.0, abs=1e-9)
        assert rows[n]["scaled_err_pct"] == pytest.approx(0.0, abs=1e-6)
    # a delay is a phase that grows with f, so n = 15 lags more than n = 2
    assert found[15]["excess_deg"][0] < found[2]["excess_deg"][0] < 0


@pytest.mark.parametrize("extra_deg, sign", [(-1.0, 1), (1.0, -1)])
def test_excess_that_the_reference_misses_shows_in_the_scaled_error(extra_deg, sign):
    blocks = {n: coarse(n) for n in (2, 8, 15)}
    blocks[2] = coarse(2, theta=np.radians(extra_deg))
    found = wide_model.coarse_model(blocks, {8: 0.0})
    rings = {n: found[n]["sweep"][16] for n in (2, 8, 15)}
    rows = wide_model.comparison(blocks, found, rings)
    assert rows[2]["err_pct"] == pytest.approx(0.0, abs=1e-9)
    assert np.sign(rows[2]["scaled_err_pct"]) == sign
    assert abs(rows[2]["scaled_err_pct"]) == pytest.approx(100 * abs(np.tan(np.pi / 4) / np.tan(
        np.pi / 4 + np.radians(extra_deg) / 2) - 1), rel=1e-4)
    assert rows[15]["scaled_err_pct"] == pytest.approx(0.0, abs=1e-6)


def test_scaled_stages_need_the_reference_fit():
    with pytest.raises(MeasureError, match="n = 2"):
        wide_model.scaled_stages(coarse(2), 15)


def test_fit_at_the_band_of_n(tmp_path):
    n, tau, delay = 2, 580e-9, 20e-9
    f = np.linspace(0.5e6, 1.7e6, 241) * n / 8
    s = 2j * np.pi * f
    apf = 0.2 * (1 - s * tau) / (1 + s * tau) * np.exp(-s * delay / 2)
    amp = 5.7 * np.exp(-s * delay / 2)
    vi, vq = 1e-3 * np.ones_like(f), 1e-3 * np.exp(-1.1j) * np.ones_like(f)
    write_raw(tmp_path / "ol_i.raw", {
        "frequency": f + 0j, "v(xdut.a)": 1.0 + 0.5 * vi, "v(xdut.b)": 1.0 - 0.5 * vi,
        "v(xdut.g1)": 0.5 * apf * vi, "v(xdut.f1)": -0.5 * apf * vi,
        "v(xdut.m)": 0.5 * amp * apf * vi, "v(xdut.n)": -0.5 * amp * apf * vi}, binary=False, plotname="AC Analysis")
    write_raw(tmp_path / "ol_q.raw", {
        "frequency": f + 0j, "v(xdut.m)": 0.5 * vq, "v(xdut.n)": -0.5 * vq,
        "v(xdut.g2)": 0.5 * apf * vq, "v(xdut.f2)": -0.5 * apf * vq,
        "v(xdut.a)": -0.5 * amp * apf * vq, "v(xdut.b)": 0.5 * amp * apf * vq}, binary=False, plotname="AC Analysis")
    for lead in (False, True):
        fitted, attenuation = model.fit_stages(tmp_path, n / 8 * 1e6, lead=lead)
        assert [stage.tau for stage in fitted] == pytest.approx([tau, tau], rel=1e-6)
        assert [stage.delay for stage in fitted] == pytest.approx([delay, delay], rel=1e-4)
        assert [stage.lead for stage in fitted] == pytest.approx([0.0, 0.0], abs=1e-3)
        assert attenuation == pytest.approx(0.2, rel=1e-6)


# WORST AND LISTS

@pytest.mark.parametrize("errors, expected", [
    ({2: 0.6, 8: 0.3, 15: -0.9}, (15, -0.9)),
    ({2: -0.9, 8: 0.3, 15: 0.6}, (2, -0.9)),
    ({15: 1.2, 2: -1.2}, (2, -1.2)),
])
def test_worst_takes_the_largest_magnitude_in_either_order(errors, expected):
    assert wide_model.worst(errors) == expected
    assert wide_model.worst(dict(reversed(list(errors.items())))) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        wide_model.worst({})


@pytest.mark.parametrize("text, expected", [
    ("1-15", list(range(1, 16))), ("2,8,15", [2, 8, 15]), ("15, 2-4", [2, 3, 4, 15]), ("", []), ("8-8", [8])])
def test_coarse_list(text, expected):
    assert wide_model.coarse_list(text) == expected


@pytest.mark.parametrize("text", ["0-3", "9-4", "16", "2;8", "two", "-3"])
def test_garbled_coarse_list_fails(text):
    with pytest.raises(MeasureError):
        wide_model.coarse_list(text)


def test_amplitude_between_and_beyond_the_runs():
    runs = {2: 0.094, 8: 0.098, 15: 0.106}
    assert wide_model.amplitude_at(5, runs) == pytest.approx(0.096)
    assert wide_model.amplitude_at(1, runs) == 0.094
    assert wide_model.amplitude_at(15, runs) == 0.106
    with pytest.raises(MeasureError):
        wide_model.amplitude_at(4, {})


# DECKS AND RECORDS

def test_idac_reference_scales_with_n():
    deck = (ring.ROOT / "benches" / "idac.sp").read_text()
    assert "Iref reference 0 1.25u\n" in wide_model.scaled_idac(deck, 2)
    assert "Iref reference 0 9.375u\n" in wide_model.scaled_idac(deck, 15)
    floors = wide_model.scaled_idac(deck, 1)
    assert "if (mid1 < 0.125u) or (mid2 < 0.125u)\n" in floors and "if reference[16] < 0.125u\n" in floors
    with pytest.raises(MeasureError, match="Iref"):
        wide_model.scaled_idac(deck.replace("Iref reference 0 5u", "Iref reference 0 4u"), 2)
    with pytest.raises(MeasureError, match="1 uA floor"):
        wide_model.scaled_idac(deck.replace("if reference[16] < 1u", "if reference[16] < 2u"), 2)


def test_record_holds_every_sweep_and_the_worst():
    blocks = {n: coarse(n) for n in (1, 2, 8, 15)}
    found = wide_model.coarse_model(blocks, {2: 0.0, 8: 0.0, 15: 0.0})
    rings = {2: found[2]["sweep"][16] / 1.01, 8: found[8]["sweep"][16], 15: found[15]["sweep"][16] * 1.005}
    rows = wide_model.comparison(blocks, found, rings)
    record = json.loads(json.dumps(wide_model.record("tt", "test", "abc1234", found, rows)))
    assert record["source"] == "model" and record["worst_n"] == 2
    assert record["freq_err_pct"] == pytest.approx(1.0)
    assert sorted(record["coarse"], key=int) == ["1", "2", "8", "15"]
    assert record["coarse"]["15"]["sweep"][31] == [31, pytest.approx(1e6 * 15 / 8 * 89 / 74)]
    assert record["rows"]["15"]["err_pct"] == pytest.approx(100 * (1 / 1.005 - 1))


def test_command_needs_its_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert wide_model.main(["wide_model"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_garbled_coarse_list_stops_the_command(tmp_path, monkeypatch, capsys):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_TEMP", "27"), ("SIGNOFF_VDD", "3.3"),
                        ("WIDE_MODEL_COARSE", "1-16")):
        monkeypatch.setenv(name, value)
    assert wide_model.main(["wide_model"]) == 1
    assert "outside 1 to 15" in capsys.readouterr().err
    assert not list(Path(tmp_path).iterdir())


def test_command_takes_no_arguments(capsys):
    assert wide_model.main(["wide_model", "8"]) == 2
    assert "usage" in capsys.readouterr().err
