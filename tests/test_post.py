import numpy as np
import pytest

import records
from tabby_quad import netlist, post, ring
from tabby_quad.measure import MeasureError


def figures(results):
    found = {}
    for name, value in results:
        found.setdefault(name, []).append(value)
    return found


# OPEN LOOP

def test_matched_stages_have_no_error(tmp_path):
    records.ol_runs(tmp_path)
    result = figures(post.ol(tmp_path))
    assert result["f180_mhz"] == [pytest.approx(1.0, abs=1e-4)]
    assert result["phase_err_deg"] == [pytest.approx(0.0, abs=1e-4)]
    assert result["amp_match_db"] == [pytest.approx(0.0, abs=1e-6)]
    assert result["loop_gain_db"] == [pytest.approx(12.041, abs=0.001)]


@pytest.mark.parametrize("order", [1, -1])
def test_known_phase_split_in_both_orders(tmp_path, order):
    # stage 1 at -90.4 and stage 2 at -89.6 degrees at 1 MHz: I leads Q by 90.4
    records.ol_runs(tmp_path, phase1_deg=-90.0 - 0.4 * order, phase2_deg=-90.0 + 0.4 * order)
    result = figures(post.ol(tmp_path))
    assert result["f180_mhz"] == [pytest.approx(1.0, abs=1e-3)]
    assert result["phase_err_deg"] == [pytest.approx(0.4 * order, abs=0.005)]


@pytest.mark.parametrize("order", [1, -1])
def test_amplitude_match_in_both_orders(tmp_path, order):
    gain1, gain2 = (2.0, 4.0) if order == 1 else (4.0, 2.0)
    records.ol_runs(tmp_path, gain1=gain1, gain2=gain2)
    assert figures(post.ol(tmp_path))["amp_match_db"] == [pytest.approx(3.0103 * order, abs=0.001)]


def test_a_ring_without_its_crossing_fails(tmp_path):
    records.ol_runs(tmp_path, flip=True)
    with pytest.raises(MeasureError, match="crossings"):
        post.ol(tmp_path)


def test_no_gain_fails(tmp_path):
    records.ol_runs(tmp_path, gain1=0.4, gain2=0.4)
    with pytest.raises(MeasureError, match="no gain"):
        post.ol(tmp_path)


def test_no_crossing_fails():
    f = np.linspace(0.5e6, 1.7e6, 401)
    h = records.allpass(f, records.tau_for(-30.0))
    with pytest.raises(MeasureError):
        post.f180(f, h, h)


@pytest.mark.parametrize("damage", ["missing", "vector", "sweep"])
def test_damaged_open_loop_runs_fail(tmp_path, damage):
    records.ol_runs(tmp_path)
    if damage == "missing":
        (tmp_path / "ol_q.raw").unlink()
    elif damage == "vector":
        text = (tmp_path / "ol_i.raw").read_text().replace("v(xdut.m)", "v(xdut.mm)")
        (tmp_path / "ol_i.raw").write_text(text)
    else:
        f = np.linspace(0.5e6, 1.8e6, 241) + 0j
        records.write_raw(tmp_path / "ol_q.raw", {"frequency": f, "v(xdut.a)": f, "v(xdut.b)": f,
                                                   "v(xdut.m)": f, "v(xdut.n)": f}, binary=False)
    with pytest.raises(MeasureError):
        post.ol(tmp_path)


# OPEN LOOP AT THE PINS

def test_matched_buffers_leave_the_ring_figures(tmp_path):
    records.ol_runs(tmp_path, phase1_deg=-90.2, phase2_deg=-89.8, gain1=2.0, gain2=2.2)
    result = figures(post.ol(tmp_path))
    assert result["pin_phase_err_deg"] == [pytest.approx(result["phase_err_deg"][0], abs=1e-6)]
    assert result["pin_amp_match_db"] == [pytest.approx(result["amp_match_db"][0], abs=1e-6)]
    assert result["pin_phase_err_deg"] == [pytest.approx(0.2, abs=0.005)]


@pytest.mark.parametrize("order", [1, -1])
def test_a_lagging_q_buffer_adds_to_the_pin_phase_error(tmp_path, order):
    # ring 0.2 degrees; the Q buffer lags the I buffer by 0.05 degrees (order 1) or leads it
    lag_i, lag_q = (3.30, 3.35) if order == 1 else (3.35, 3.30)
    records.ol_runs(tmp_path, phase1_deg=-90.2, phase2_deg=-89.8, buffer_i=(0.998, lag_i), buffer_q=(0.998, lag_q))
    result = figures(post.ol(tmp_path))
    assert result["phase_err_deg"] == [pytest.approx(0.2, abs=0.005)]
    assert result["pin_phase_err_deg"] == [pytest.approx(0.2 + 0.05 * order, abs=0.002)]
    assert result["pin_amp_match_db"] == [pytest.approx(result["amp_match_db"][0], abs=1e-4)]


@pytest.mark.parametrize("order", [1, -1])
def test_a_weaker_q_buffer_adds_to_the_pin_amplitude_match(tmp_path, order):
    gain_i, gain_q = (1.0, 0.99) if order == 1 else (0.99, 1.0)
    records.ol_runs(tmp_path, gain1=2.0, gain2=2.2, buffer_i=(gain_i, 3.3), buffer_q=(gain_q, 3.3))
    result = figures(post.ol(tmp_path))
    ring = 0.5 * 20 * np.log10(2.2 / 2.0)
    assert result["amp_match_db"] == [pytest.approx(ring, abs=1e-3)]
    assert result["pin_amp_match_db"] == [pytest.approx(ring - 20 * np.log10(0.99) * order, abs=1e-3)]
    assert result["pin_phase_err_deg"] == [pytest.approx(result["phase_err_deg"][0], abs=1e-4)]


def test_pin_skew_is_taken_at_the_ring_f180(tmp_path):
    # both stages short of 90 degrees at 1 MHz move f180 up; the buffers' skew grows with f
    records.ol_runs(tmp_path, phase1_deg=-85.0, phase2_deg=-85.0, buffer_i=(0.998, 3.0), buffer_q=(0.998, 4.0))
    result = figures(post.ol(tmp_path))
    freq = result["f180_mhz"][0] * 1e6
    assert freq > 1.05e6
    skew = np.degrees(np.angle(records.buffer(freq, 0.998, 4.0) / records.buffer(freq, 0.998, 3.0)))
    assert result["pin_phase_err_deg"] == [pytest.approx(result["phase_err_deg"][0] - skew, abs=2e-3)]
    assert result["pin_phase_err_deg"][0] - result["phase_err_deg"][0] > 1.05


@pytest.mark.parametrize("damage", ["missing", "swapped", "dead"])
def test_damaged_pins_fail(tmp_path, damage):
    if damage == "missing":
        records.ol_runs(tmp_path, pins=("ip", "in", "qp", "qm"))
        match = "v\\(qn\\)"
    elif damage == "swapped":
        records.ol_runs(tmp_path, pins=("ip", "in", "qn", "qp"))
        match = "swapped"
    else:
        records.ol_runs(tmp_path, buffer_q=(0.05, 3.3))
        match = "do not follow"
    with pytest.raises(MeasureError, match=match):
        post.ol(tmp_path)


# OSC

def test_osc_figures_of_a_known_record(tmp_path):
    result = figures(post.osc(records.osc_run(tmp_path)))
    assert result["phase_err_deg"] == [pytest.approx(0.3, abs=0.01)]
    assert result["amp_mvpp"] == [pytest.approx(100.0, abs=0.05)] * 2
    assert result["thd_pct"][0] < 0.01 and result["thd_pct"][1] < 0.01
    assert result["freq_mhz"] == [pytest.approx(1.0, rel=1e-6)]
    assert result["idd_ua"] == [pytest.approx(240.0, rel=1e-9)]
    assert result["vce_max_v"] == [pytest.approx(1.2, abs=1e-9)]


def test_osc_swapped_i_and_q_flip_the_phase_error(tmp_path):
    # I lags Q by 90.3 degrees: 180 - 0.3 from quadrature the other way
    result = figures(post.osc(records.osc_run(tmp_path, swap=True)))
    assert result["phase_err_deg"] == [pytest.approx(179.7, abs=0.01)]


@pytest.mark.parametrize("case, i_pp, q_pp", [("q_half", 100.0, 50.0), ("i_half", 50.0, 100.0)])
def test_osc_prints_both_amplitudes_in_both_orders(tmp_path, case, i_pp, q_pp):
    result = figures(post.osc(records.osc_run(tmp_path, case=case)))
    assert result["amp_mvpp"] == [pytest.approx(i_pp, abs=0.05), pytest.approx(q_pp, abs=0.05)]


@pytest.mark.parametrize("vce", [(1.2, 0.9), (0.9, 1.2)])
def test_vce_max_picks_the_worst_device_in_both_orders(tmp_path, vce):
    result = figures(post.osc(records.osc_run(tmp_path, vce=vce)))
    assert result["vce_max_v"] == [pytest.approx(1.2, abs=1e-9)]


def test_vce_max_below_the_enable_device(tmp_path):
    result = figures(post.osc(records.osc_run(tmp_path, vce=(0.3, 0.2))))
    assert result["vce_max_v"] == [pytest.approx(0.5, abs=1e-9)]


def test_vce_probe_fails_when_it_misses_a_device(tmp_path, monkeypatch):
    records.osc_run(tmp_path)
    found = netlist.npn_devices
    monkeypatch.setattr(netlist, "npn_devices", lambda *args: found(*args)[:-1])
    with pytest.raises(MeasureError, match="the netlist has 3"):
        post.osc(tmp_path)


def test_vce_probe_fails_without_a_probed_node(tmp_path):
    records.osc_run(tmp_path)
    cells = (tmp_path / "cells.spice").read_text().replace("Xp2 vdd vss qp e2 pair", "Xp2 vdd vss qp e3 pair")
    (tmp_path / "cells.spice").write_text(cells)
    with pytest.raises(MeasureError, match="xdut.e3"):
        post.osc(tmp_path)


def test_osc_that_did_not_start_at_its_operating_point_fails(tmp_path):
    with pytest.raises(MeasureError, match="t = 0"):
        post.osc(records.osc_run(tmp_path, idd_start_ua=200.0))


@pytest.mark.parametrize("damage", ["raw", "log", "deck", "cells"])
def test_osc_with_a_missing_input_fails(tmp_path, damage):
    records.osc_run(tmp_path)
    (tmp_path / {"raw": "osc.raw", "log": "run.log", "deck": "run.sp", "cells": "cells.spice"}[damage]).unlink()
    with pytest.raises(MeasureError):
        post.osc(tmp_path)


# AGC

@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_agc_decay_ratio_of_a_ringing_envelope(tmp_path, sign):
    result = figures(post.agc(records.agc_run(tmp_path, ratio=0.2, sign=sign)))
    assert result["decay_ratio"] == [pytest.approx(0.2, abs=0.01)]
    assert result["decay_up"] == [pytest.approx(0.2, abs=0.01)]
    assert result["decay_down"] == [pytest.approx(0.2, abs=0.01)]


@pytest.mark.parametrize("up, down", [(0.1, 0.35), (0.35, 0.1)])
def test_agc_takes_the_worse_direction_in_both_orders(tmp_path, up, down):
    result = figures(post.agc(records.agc_run(tmp_path, ratio=up, step_pp=0.03, down={"ratio": down})))
    assert result["decay_up"] == [pytest.approx(up, abs=0.015)]
    assert result["decay_down"] == [pytest.approx(down, abs=0.015)]
    assert result["decay_ratio"] == [pytest.approx(0.35, abs=0.015)]


def test_agc_step_down_that_rings_alone_is_caught(tmp_path):
    result = figures(post.agc(records.agc_run(tmp_path, ratio=0.0, down={"ratio": 0.3})))
    assert result["decay_up"] == [pytest.approx(0.0, abs=1e-3)]
    assert result["decay_down"] == [pytest.approx(0.3, abs=0.015)]
    assert result["decay_ratio"] == [pytest.approx(0.3, abs=0.015)]


def test_agc_second_excursion_under_the_least_counts_as_none(tmp_path):
    # a 0.4 mVpp swing rings back by about 0.1 mVpp, under 0.5 % of the 100 mVpp amplitude
    small = figures(post.agc(records.agc_run(tmp_path, ratio=0.3, step_pp=0.4e-3)))
    assert small["decay_ratio"] == [pytest.approx(0.0, abs=1e-3)]
    # the same ratio from a 10 mVpp swing rings back by about 1.8 mVpp and counts
    large = figures(post.agc(records.agc_run(tmp_path, ratio=0.3, step_pp=10e-3)))
    assert large["decay_ratio"] == [pytest.approx(0.3, abs=0.015)]


@pytest.mark.parametrize("direction", ["up", "down"])
def test_agc_without_one_direction_fails(tmp_path, direction):
    records.agc_run(tmp_path)
    (tmp_path / f"agc_{direction}.raw").unlink()
    with pytest.raises(MeasureError):
        post.agc(tmp_path)


def test_agc_decay_ratio_follows_the_record(tmp_path):
    result = figures(post.agc(records.agc_run(tmp_path, ratio=0.3)))
    assert result["decay_ratio"] == [pytest.approx(0.3, abs=0.015)]


def test_agc_without_overshoot_gives_zero(tmp_path):
    result = figures(post.agc(records.agc_run(tmp_path, ratio=0.0)))
    assert result["decay_ratio"] == [pytest.approx(0.0, abs=1e-3)]


def test_agc_step_late_in_the_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="too few cycles"):
        post.agc(records.agc_run(tmp_path, t_step=190e-6))


def test_agc_without_its_step_time_fails(tmp_path):
    records.agc_run(tmp_path)
    (tmp_path / "run.log").write_text("t_step = 100\n")
    with pytest.raises(MeasureError, match="t_step_us"):
        post.agc(tmp_path)


# START-UP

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


def test_startup_figures_from_their_own_start(tmp_path):
    result = figures(post.startup(records.startup_run(tmp_path, tau_ramp=8e-6, tau_en=5e-6)))
    assert result["time_us"] == [pytest.approx(8 * np.log(20), abs=3.0), pytest.approx(5 * np.log(20), abs=3.0)]
    assert result["time_us"][0] - result["time_us"][1] == pytest.approx(3 * np.log(20), abs=1.0)


def test_startup_with_the_ring_running_before_en_fails(tmp_path):
    with pytest.raises(MeasureError, match="before en rises"):
        post.startup(records.startup_run(tmp_path, running_before_en=True))


def test_startup_without_the_en_edge_fails(tmp_path):
    records.startup_run(tmp_path)
    (tmp_path / "run.log").write_text("t0_ramp_us = 0\n")
    with pytest.raises(MeasureError, match="t0_en_us"):
        post.startup(tmp_path)


# TRIM CODE

def test_predicted_code_scales_with_the_mirror():
    assert ring.FIXED_UNITS == 58
    assert ring.predicted_code(16, 1.0e6) == 16
    assert ring.predicted_code(16, (58 + 16) / (58 + 15) * 1e6) == 15
    # 1.2 times too slow at code 0: (58 + 0) * 1.2 - 58 = 11.6, which 57 units would put at 11.4
    assert ring.predicted_code(0, 1e6 / 1.2) == 12
    assert ring.predicted_code(16, 0.8e6) == 31
    assert ring.predicted_code(16, 1.3e6) == 0


def test_settled_holds_only_inside_half_a_step():
    # half a step at code 14 is 0.5 / 72 = 0.694 %, less the 0.1 % margin
    assert ring.settled(14, 0.9983e6) and ring.settled(14, 1.0017e6)
    assert ring.settled(14, 1.0059e6) and not ring.settled(14, 1.0060e6)
    assert ring.settled(14, 0.9941e6) and not ring.settled(14, 0.9940e6)
    assert not ring.settled(0, 1.0077e6) and ring.settled(0, 1.0076e6)


def fake_ring(monkeypatch, base_code, base_freq):
    """A ring whose f scales with FIXED_UNITS + code, with a record of the codes run."""
    runs = []

    def freq(folder, code, temp, vdd, variant=ring.ONE_MHZ):
        runs.append(code)
        return base_freq * (ring.FIXED_UNITS + code) / (ring.FIXED_UNITS + base_code)

    monkeypatch.setattr(ring, "closed_loop_freq", freq)
    return runs


@pytest.mark.parametrize("seed, runs_expected", [(14, [14]), (13, [13, 14]), (15, [15, 14])])
def test_trim_search_stops_once_settled(monkeypatch, seed, runs_expected):
    runs = fake_ring(monkeypatch, 14, 0.9983e6)
    monkeypatch.setattr(ring, "seed_code", lambda folder, variant=ring.ONE_MHZ: seed)
    assert ring.trim_search(None)[0] == 14
    assert runs == runs_expected


def test_trim_search_runs_the_neighbour_near_half_a_step(monkeypatch):
    # code 14 sits 0.65 % high, so code 13 (0.73 % low) is run and loses
    runs = fake_ring(monkeypatch, 14, 1.0065e6)
    monkeypatch.setattr(ring, "seed_code", lambda folder, variant=ring.ONE_MHZ: 14)
    code, freq = ring.trim_search(None)
    assert runs == [14, 13] and code == 14 and freq == pytest.approx(1.0065e6)


# OPERATING POINT OF THE OL DECK

def test_ol_from_a_transient_operating_point_fails(tmp_path):
    records.ol_runs(tmp_path)
    (tmp_path / "run.log").write_text("Warning: source stepping failed\nNote: Transient op started\n"
                                      "Note: Transient op finished successfully\n")
    with pytest.raises(MeasureError, match="transient"):
        post.ol(tmp_path)


def test_ol_without_its_log_fails(tmp_path):
    records.ol_runs(tmp_path)
    (tmp_path / "run.log").unlink()
    with pytest.raises(MeasureError, match="missing"):
        post.ol(tmp_path)
