import numpy as np
import pytest

import records
from tabby_quad import core, loops
from tabby_quad.measure import MeasureError

F = np.logspace(2, 9, 701)


def one_pole_loop(dc, pole_hz, second_hz=None):
    s = 2j * np.pi * F
    t = dc / (1 + s / (2 * np.pi * pole_hz))
    if second_hz:
        t = t / (1 + s / (2 * np.pi * second_hz))
    return t


def probe_runs(t):
    """Tv and Ti of a loop whose return ratio is t, split as Tv = Ti (a symmetric break)."""
    # T = (Tv Ti - 1)/(Tv + Ti + 2) with Tv = Ti = x gives T = (x - 1)/2, so x = 2T + 1
    x = 2 * t + 1
    return x, x


# RETURN RATIO

def test_return_ratio_of_a_known_break():
    # amplifier gain 100 into equal 1 kohm source and load: Tv = Ti = 101, T = 50
    assert loops.return_ratio(101.0, 101.0) == pytest.approx(50.0)


def test_symmetric_split_gives_the_loop_back():
    t = one_pole_loop(1000, 1e4)
    assert np.allclose(loops.return_ratio(*probe_runs(t)), t)


# PHASE MARGIN

def test_one_pole_loop_has_90_degrees():
    freq, pm = loops.margin(F, one_pole_loop(1000, 1e4))
    assert freq == pytest.approx(1e7, rel=0.01)
    assert pm == pytest.approx(90.0, abs=0.5)


def test_two_pole_loop_margin():
    # poles at 10 kHz and 10 MHz, DC gain 1000: |T| = 1 near 7.86 MHz, margin 52 degrees
    freq, pm = loops.margin(F, one_pole_loop(1000, 1e4, 1e7))
    assert freq == pytest.approx(7.86e6, rel=0.02)
    assert pm == pytest.approx(180 - 90 - np.degrees(np.arctan(0.786)), abs=1.0)


def test_margin_halves_with_a_lower_second_pole():
    high = loops.margin(F, one_pole_loop(1000, 1e4, 1e8))[1]
    low = loops.margin(F, one_pole_loop(1000, 1e4, 1e6))[1]
    assert high > 80 and low < 25


def test_positive_feedback_has_no_phase_margin():
    with pytest.raises(MeasureError):
        loops.margin(F, -one_pole_loop(1000, 1e4))


def test_loop_below_unity_has_no_crossing():
    with pytest.raises(MeasureError):
        loops.margin(F, one_pole_loop(0.5, 1e4))


def test_crossing_above_the_window_is_ignored():
    with pytest.raises(MeasureError):
        loops.margin(F, one_pole_loop(1000, 1e4), below=1e6)


# GAIN MARGIN

def test_positive_feedback_gain_margin():
    assert loops.gain_margin(F, -one_pole_loop(0.316, 1e6)) == pytest.approx(10.0, abs=0.05)


@pytest.mark.parametrize("peaks", [(0.2, 0.5), (0.5, 0.2)])
def test_gain_margin_takes_the_worse_point_in_both_orders(peaks):
    # a low-frequency and a high-frequency part, each of its own gain
    low, high = peaks
    s = 2j * np.pi * F
    t = -low / (1 + s / (2 * np.pi * 1e4)) - high * (s / (2 * np.pi * 1e7)) ** 2 / (1 + s / (2 * np.pi * 1e7)) ** 2
    assert loops.gain_margin(F, t) == pytest.approx(-20 * np.log10(max(low, high)), abs=0.6)


def test_unstable_positive_loop_fails():
    with pytest.raises(MeasureError):
        loops.gain_margin(F, -one_pole_loop(1.5, 1e6))


def test_negative_feedback_has_no_gain_margin_here():
    with pytest.raises(MeasureError):
        loops.gain_margin(F, one_pole_loop(0.5, 1e6))


# OPENING A LOOP IN A COPY

CELL = """.subckt cell vdd vss out
Xm1 out gate vdd vdd sg13_hv_pmos w=1u l=1u
Xm2 drain gate vss vss sg13_hv_nmos w=1u
+ l=1u
Xm3 gate gate vss vss sg13_hv_nmos w=1u l=1u
.ends cell
"""


def test_opened_moves_only_the_named_terminals():
    lines = loops.opened(loops.subckt(CELL, "cell"), loops.Probe("cell", ("Xm2",), 1, "gate"), "cell_open")
    assert lines[0] == ".subckt cell_open vdd vss out gate probe_y"
    assert "Xm2 drain probe_y vss vss sg13_hv_nmos w=1u l=1u" in lines
    assert any(line.startswith("Xm1 out gate ") for line in lines)


def test_opened_refuses_a_wrong_node_or_device():
    lines = loops.subckt(CELL, "cell")
    with pytest.raises(MeasureError):
        loops.opened(lines, loops.Probe("cell", ("Xm2",), 0, "gate"), "x")
    with pytest.raises(MeasureError):
        loops.opened(lines, loops.Probe("cell", ("Xm9",), 1, "gate"), "x")
    with pytest.raises(MeasureError):
        loops.subckt(CELL, "other")


# CORE BENCH

def core_record(path, phase1_deg, phase2_deg, gain1=0.2, gain2=0.2):
    f = np.linspace(0.5e6, 1.7e6, 481)
    h1 = records.allpass(f, records.tau_for(phase1_deg), gain1)
    h2 = records.allpass(f, records.tau_for(phase2_deg), gain2)
    vin1, vin2 = 0.4 + 0.1j, 0.3 - 0.2j
    records.write_raw(path, {"frequency": f, "v(a)": vin1 / 2 + 0 * f, "v(b)": -vin1 / 2 + 0 * f,
                             "v(g1)": 2.0 + h1 * vin1 / 2, "v(f1)": 2.0 - h1 * vin1 / 2,
                             "v(m)": vin2 / 2 + 0 * f, "v(n)": -vin2 / 2 + 0 * f,
                             "v(g2)": 1.0 + h2 * vin2 / 2, "v(f2)": 1.0 - h2 * vin2 / 2},
                      plotname="AC Analysis")


@pytest.mark.parametrize("order", [1, -1])
def test_core_phase_error_sign_in_both_orders(tmp_path, order):
    core_record(tmp_path / "core.raw", -90.0 - 0.3 * order, -90.0 + 0.3 * order, 0.2, 0.2 * 1.02 ** order)
    found = dict(core.figures(records_read(tmp_path / "core.raw")))
    assert found["phase_err_deg"] == pytest.approx(0.3 * order, abs=0.01)
    assert found["amp_match_db"] == pytest.approx(0.5 * 20 * np.log10(1.02 ** order), abs=0.002)
    assert found["f180_mhz"] == pytest.approx(1.0, abs=0.002)
    assert found["stage_gain_db"] == pytest.approx(20 * np.log10(0.2) + 0.5 * 20 * np.log10(1.02 ** order), abs=0.01)


def test_core_record_without_a_pin_fails(tmp_path):
    f = np.linspace(0.5e6, 1.7e6, 11)
    records.write_raw(tmp_path / "core.raw", {"frequency": f, "v(a)": f * 0j + 1}, plotname="AC Analysis")
    with pytest.raises(MeasureError):
        core.figures(records_read(tmp_path / "core.raw"))


def records_read(path):
    from tabby_quad.rawfile import read_raw
    return read_raw(path)


# AMPLITUDE LOOP PROBE

AGC_FREQS = np.array(loops.AGC_TONES_HZ)


def dense_margin(**loop):
    f = np.logspace(3, 7, 4001)
    return loops.margin(f, records.agc_loop_gain(f, **loop))


def test_tone_fit_gives_the_loop_gain_at_each_tone():
    t, x, y = records.agc_probe_record(AGC_FREQS)
    measured = loops.tone_loop_gain(t, x, y, AGC_FREQS, loops.AGC_FIT_START)
    expected = records.agc_loop_gain(AGC_FREQS)
    assert np.allclose(np.abs(measured), np.abs(expected), rtol=2e-3)
    assert np.allclose(np.angle(measured, deg=True), np.angle(expected, deg=True), atol=0.2)


@pytest.mark.parametrize("loop", [{}, {"pole_hz": 1.5e6}, {"gain": 100.0}])
def test_tone_probe_gives_the_crossover_and_margin(loop):
    t, x, y = records.agc_probe_record(AGC_FREQS, **loop)
    fu, pm = loops.tone_margin(AGC_FREQS, loops.tone_loop_gain(t, x, y, AGC_FREQS, loops.AGC_FIT_START))
    fu_true, pm_true = dense_margin(**loop)
    assert fu == pytest.approx(fu_true, rel=0.03)
    assert pm == pytest.approx(pm_true, abs=1.5)


def test_known_loop_figures():
    # 200 x 1 kHz x 20 kHz / 60 kHz gives about 67 kHz before the zero and the ig pole
    fu, pm = dense_margin()
    assert fu == pytest.approx(79.7e3, rel=0.01)
    assert pm == pytest.approx(57.8, abs=0.2)
    assert dense_margin(pole_hz=1.5e6)[1] == pytest.approx(64.9, abs=0.2)


def test_tone_probe_with_a_flipped_sign_fails():
    t, x, y = records.agc_probe_record(AGC_FREQS)
    with pytest.raises(MeasureError, match="negative-feedback"):
        loops.tone_margin(AGC_FREQS, -loops.tone_loop_gain(t, x, y, AGC_FREQS, loops.AGC_FIT_START))


def test_tone_probe_with_swapped_nodes_fails():
    t, x, y = records.agc_probe_record(AGC_FREQS)
    with pytest.raises(MeasureError):
        loops.tone_margin(AGC_FREQS, loops.tone_loop_gain(t, y, x, AGC_FREQS, loops.AGC_FIT_START))


def test_tone_probe_with_fewer_than_ten_periods_fails():
    # 300 us after the fit start holds 8.7 periods of the lowest tone
    t, x, y = records.agc_probe_record(AGC_FREQS, stop=420e-6)
    with pytest.raises(MeasureError, match="fewer than 10"):
        loops.tone_loop_gain(t, x, y, AGC_FREQS, loops.AGC_FIT_START)


def test_tone_fit_of_a_garbled_record_fails():
    t, x, y = records.agc_probe_record(AGC_FREQS)
    x[1000] = np.nan
    with pytest.raises(MeasureError):
        loops.tone_loop_gain(t, x, y, AGC_FREQS, loops.AGC_FIT_START)


def test_tone_margin_needs_rising_tones():
    gain = records.agc_loop_gain(AGC_FREQS)
    with pytest.raises(MeasureError, match="rise"):
        loops.tone_margin(AGC_FREQS[::-1], gain[::-1])


def test_tone_margin_without_a_crossing_fails():
    with pytest.raises(MeasureError, match="stays above 1"):
        loops.tone_margin(AGC_FREQS, records.agc_loop_gain(AGC_FREQS, gain=5000.0))


def test_bias_probes_open_every_device_of_their_loop():
    # a probe that opens only some of a parallel group measures a part of the loop
    text = (loops.ROOT / "spice" / "tq_bias.spice").read_text()
    lines = loops.subckt(text, "tq_bias")
    mirror = {line.split()[0] for line in lines[1:]
              if line.startswith("X") and line.split()[1] == "base" and line.split()[2] == "pgate"}
    follower = {line.split()[0] for line in lines[1:]
                if line.startswith("X") and line.split()[2] == "vbegate" and "nmos" in line}
    assert mirror == set(loops.PTAT.devices) and len(mirror) == 4
    assert follower == set(loops.VBE.devices)
