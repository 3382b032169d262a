from pathlib import Path

import numpy as np
import pytest

import records
from tabby_quad import loops, post, ring, wide
from tabby_quad.measure import MeasureError

CASES = Path(__file__).parent / "cases"
UNIT_HZ = 1e6 / (8 * 73.5)  # the nominal f / (n (58 + code))


def figures(results):
    found = {}
    for name, value in results:
        found.setdefault(name, []).append(value)
    return found


# GAIN PAIR V_CE

@pytest.mark.parametrize("pairs", [{"1.q1": 0.45, "2.q2": 0.52}, {"1.q1": 0.52, "2.q2": 0.45}])
def test_pair_vce_takes_the_lowest_side_in_both_orders(tmp_path, pairs):
    result = figures(post.osc(records.wide_osc_run(tmp_path, pairs), top="tq_wtop", gain_pairs=True))
    assert result["pair_vce_min_v"] == [pytest.approx(0.45, abs=1e-9)]


def test_pair_vce_leaves_out_other_devices_and_the_cycles_ahead_of_the_fit(tmp_path):
    # the enable device sits at 0.1 V, and every pair side dips to 0.1 V in the first cycles
    result = figures(post.osc(records.wide_osc_run(tmp_path, dip=0.1), top="tq_wtop", gain_pairs=True))
    assert result["pair_vce_min_v"] == [pytest.approx(0.6, abs=1e-9)]
    assert result["vce_max_v"] == [pytest.approx(0.6, abs=1e-9)]


def test_osc_without_the_pair_probe_prints_no_pair_figure(tmp_path):
    assert "pair_vce_min_v" not in figures(post.osc(records.wide_osc_run(tmp_path), top="tq_wtop"))


@pytest.mark.parametrize("old, new, match", [
    ("Xq2a c2", "Xq3a c2", "xgain1.xq2"),  # one side of a pair renamed away
    ("Xq1b c1", "Xq1b c3", "xgain1.c3"),   # a device on a node that the record lacks
])
def test_pair_probe_fails_on_a_missing_side_or_node(tmp_path, old, new, match):
    records.wide_osc_run(tmp_path)
    cells = (tmp_path / "cells.spice").read_text()
    (tmp_path / "cells.spice").write_text(cells.replace(old, new))
    with pytest.raises(MeasureError, match=match):
        post.osc(tmp_path, top="tq_wtop", gain_pairs=True)


def test_pair_probe_fails_on_an_empty_window():
    vce = {"xdut.xgain1.xq1a": np.ones(4)}
    with pytest.raises(MeasureError, match="window"):
        post.vce_min(vce, ("xdut.xgain1.xq1",), np.zeros(4, dtype=bool))


# FREQUENCY-SCALED FIGURES

def test_agc_decay_of_a_slower_ring_with_its_period(tmp_path):
    records.agc_run(tmp_path, ratio=0.2, scale=4.0)
    result = figures(post.agc(tmp_path, period=4e-6))
    assert result["decay_ratio"] == [pytest.approx(0.2, abs=0.01)]


@pytest.mark.parametrize("scale", [1.0, 4.0])
def test_agc_decay_with_the_envelope_still_settling_ahead_of_the_step(tmp_path, scale):
    # 8 mVpp of fall over the 20 cycles ahead of the step would read as 4 mV of ripple
    records.agc_run(tmp_path, ratio=0.2, scale=scale, settling_pp=0.016)
    result = figures(post.agc(tmp_path, period=1e-6 * scale))
    assert result["decay_up"] == [pytest.approx(0.2, abs=0.01)]
    assert result["decay_down"] == [pytest.approx(0.2, abs=0.01)]


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_agc_decay_leaves_out_the_cycle_of_the_supply_edge(tmp_path, sign):
    # at 0.25 MHz the 1 us edge is a quarter cycle; a 5 mVpp jump against the excursion
    # there would be read as the first lobe
    records.agc_run(tmp_path, ratio=0.2, sign=sign, scale=4.0, edge_pp=-sign * 0.02)
    result = figures(post.agc(tmp_path, period=4e-6))
    assert result["decay_ratio"] == [pytest.approx(0.2, abs=0.01)]


@pytest.mark.parametrize("order", [1, -1])
def test_f180_of_a_slower_ring_in_both_orders(order):
    f = np.linspace(0.125e6, 0.425e6, 401)
    h1 = records.allpass(f, records.tau_for(-90.0 - 0.5 * order, 0.25e6))
    h2 = records.allpass(f, records.tau_for(-90.0 + 0.5 * order, 0.25e6))
    freq, phase1, phase2, _, _ = post.f180(f, h1, h2, centre_hz=0.25e6)
    assert freq == pytest.approx(0.25e6, rel=1e-3)
    assert 0.5 * (phase2 - phase1) == pytest.approx(0.5 * order, abs=0.005)


def test_startup_in_periods_of_the_target(tmp_path, monkeypatch):
    records.startup_run(tmp_path, tau_ramp=8e-6)
    calls = []

    def trimmed_run(folder, bench, setup, params):
        calls.append((bench, setup.target_hz, dict(params)))
        return 12, Path(folder) / "run.log"

    monkeypatch.setattr(ring, "trimmed_run", trimmed_run)
    code, result = wide.startup(tmp_path, wide.variant(2), "ramp", planted=1)
    result = dict(result)
    assert code == 12
    assert calls == [("startup", 0.25e6, {"en_late": 0, "planted": 1})]
    assert result["time_us"] == pytest.approx(8 * np.log(20), abs=3.0)
    assert result["cycles"] == pytest.approx(result["time_us"] * 0.25, rel=1e-9)


# COARSE CODE

def test_variant_scales_the_target_with_n():
    setup = wide.variant(2)
    assert setup.target_hz == pytest.approx(0.25e6)
    assert setup.params == (("n", 2),) and setup.top == "tq_wtop"
    assert setup.deck("osc") == "wide_osc.sp"
    assert wide.variant(15).target_hz == pytest.approx(1.875e6)
    assert wide.variant(3, 0.3e6).target_hz == pytest.approx(0.3e6)


@pytest.mark.parametrize("n", [0, 16])
def test_variant_outside_the_coarse_range_fails(n):
    with pytest.raises(MeasureError, match="coarse code"):
        wide.variant(n)


def test_coarse_for_the_1mhz_ring():
    n, code = wide.coarse_for(1e6, UNIT_HZ)
    assert n == 8 and code == pytest.approx(15.5)


@pytest.mark.parametrize("unit, expected", [(1.01, 2), (0.99, 3)])
def test_coarse_for_takes_the_code_nearer_mid_range_in_both_orders(unit, expected):
    # 0.3 MHz sits 1.2 times above n = 2 and 0.8 times below n = 3 at the nominal unit
    assert wide.coarse_for(0.3e6, UNIT_HZ * unit)[0] == expected


def test_coarse_for_a_tie_takes_the_lower_n():
    n, code = wide.coarse_for(0.3e6, UNIT_HZ)
    assert n == 2 and code == pytest.approx(30.2)


@pytest.mark.parametrize("freq", [0.05e6, 3.0e6])
def test_coarse_for_outside_the_range_fails(freq):
    with pytest.raises(MeasureError, match="outside the range"):
        wide.coarse_for(freq, UNIT_HZ)


def test_tune_seeds_the_search_at_the_picked_n(monkeypatch):
    runs = []

    def open_loop(folder, code, temp, vdd, setup):
        runs.append(("ol", setup.params))
        return UNIT_HZ * 1.01 * dict(setup.params)["n"] * (58 + code)

    def search(folder, setup, seed=None):
        runs.append(("search", setup.params, setup.target_hz, seed))
        return seed, setup.target_hz * 1.002

    monkeypatch.setattr(ring, "open_loop_freq", open_loop)
    monkeypatch.setattr(ring, "trim_search", search)
    result = dict(wide.tune(None, 0.3e6))
    assert runs == [("ol", (("n", 2),)), ("search", (("n", 2),), 0.3e6, 29)]
    assert result["n"] == 2 and result["code"] == 29
    assert result["freq_err_pct"] == pytest.approx(0.2)


# COMMAND

def test_command_usage(capsys):
    assert wide.main(["wide", "osc"]) == 2
    assert wide.main(["wide", "osc", "two"]) == 2
    assert wide.main(["wide", "servo", "2"]) == 2
    assert "usage" in capsys.readouterr().err


def test_command_outside_the_coarse_range_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wide.main(["wide", "osc", "16"]) == 1
    assert "coarse code 16" in capsys.readouterr().err


def test_tune_without_its_frequency_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_FREQ_MHZ", raising=False)
    assert wide.main(["wide", "tune"]) == 1
    assert "SIGNOFF_FREQ_MHZ" in capsys.readouterr().err


# DECKS

@pytest.fixture
def corner_files(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib models.lib mos_tt\n.temp 27\n.param vdd=3.3\n")
    netlist = tmp_path / "cells.spice"
    cells = [path for path in sorted((ring.ROOT / "spice").glob("*.spice"))
             if path.name not in ("tq_top.spice", "tq_wtop.spice")]
    netlist.write_text("* cells\n" + "\n".join(path.read_text() for path in cells))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


@pytest.mark.parametrize("bench", ["osc", "startup", "agc", "ol"])
def test_wide_decks_take_n_and_code(corner_files, bench):
    text = ring.bench_deck(bench, f"wide_{bench}.sp", 21, 27.0, 3.3, variant=wide.variant(15))
    assert ".param n=15\n" in text and ".param code=21\n" in text
    assert ".param n=8" not in text and ".param code=16" not in text
    assert f"{ring.ROOT}/spice/tq_wtop.spice" in text and "$ROOT" not in text


def test_wide_osc_saves_every_npn_node_of_the_second_ring(corner_files):
    text = ring.bench_deck("osc", "wide_osc.sp", 14, 27.0, 3.3, variant=wide.variant(2))
    assert ring.NPN_SAVES not in text
    assert ".save v(xdut.xgain1.emitp)" in text and ".save v(xdut.xcore.xapf1.e)" in text


def test_start_up_case_and_planted_offsets_are_deck_parameters(corner_files):
    text = ring.bench_deck("startup", "wide_startup.sp", 14, 27.0, 3.3, variant=wide.variant(2),
                           params=(("en_late", 1), ("planted", 1)))
    assert ".param en_late=1    ;" in text and ".param planted=1    ;" in text


def test_a_deck_without_the_parameter_fails(corner_files):
    with pytest.raises(MeasureError, match=r"\.param n line"):
        ring.bench_deck("osc", "osc.sp", 14, 27.0, 3.3, variant=wide.variant(2))


def test_fixture_drives_the_coarse_pins_and_the_one_top_cell():
    fixture = ring.bench_text("wide_fixture.sp")
    assert fixture.count(" tq_wtop") == 1
    for pin in ("c0", "c1", "c2", "c3"):
        assert f"src {pin} 1k" in fixture


def test_agc_probe_deck_of_the_second_ring_scales_its_times(corner_files):
    text = loops.agc_deck("agc_probe", 12, 27.0, 3.3, wide.variant(2))
    assert "Vinj0 y inj1 dc 0 sin(0 0.003 7250)" in text
    assert "tran 4e-08 0.00208 0 4e-08" in text
    assert ".param n=2\n" in text and ".param code=12\n" in text
    assert " agc_x agc_y tq_wagc_agc_probe" in text
    assert "x y tq_wtop_agc_probe" in text


def test_agc_probe_deck_of_the_1mhz_ring_keeps_its_times(corner_files):
    text = loops.agc_deck("agc_probe", 12, 27.0, 3.3)
    assert "Vinj0 y inj1 dc 0 sin(0 0.003 29000)" in text
    assert "tran 1e-08 0.00052 0 1e-08" in text
    assert "Ikick xdut.a xdut.b dc 0 pwl(0 0 1e-07 1u 1e-06 1u 1.1e-06 0)" in text
    assert " agc_x agc_y tq_agc_agc_probe" in text and ".param n=" not in text


# RUNS

def test_simulate_reports_steps_and_seconds(tmp_path, capsys):
    text = (CASES / "tiny_tran.sp").read_text().replace("tran 10n 2u", "tran 10n 2u\nrusage accept")
    ring.simulate(tmp_path, "tiny_tran", text)
    err = capsys.readouterr().err
    assert "tiny_tran: " in err and " steps, " in err and err.rstrip().endswith(" s")


def fake_frequency_run(monkeypatch, stop_us, echoed="freq_stop_us"):
    """ring.simulate replaced: a 0.25 MHz record of 100 periods and a log that echoes STOP_US."""

    def simulate(folder, name, text, may_fail=()):
        t = np.linspace(0, 400e-6, 40001)
        vi = 0.05 * np.cos(2 * np.pi * 0.25e6 * t)
        vq = 0.05 * np.sin(2 * np.pi * 0.25e6 * t)
        records.write_raw(Path(folder) / f"{name}.raw", {"time": t, "v(ip)": vi, "v(in)": -vi,
                                                         "v(qp)": vq, "v(qn)": -vq})
        (Path(folder) / f"{name}.log").write_text(f"{echoed} = {stop_us}\n")

    monkeypatch.setattr(ring, "simulate", simulate)


def test_frequency_run_of_the_second_ring(corner_files, monkeypatch):
    fake_frequency_run(monkeypatch, 400)
    assert ring.closed_loop_freq(corner_files, 14, 27.0, 3.3, wide.variant(2)) == pytest.approx(0.25e6)


def test_frequency_run_short_of_its_stop_fails(corner_files, monkeypatch):
    fake_frequency_run(monkeypatch, 500)
    with pytest.raises(MeasureError, match="stopped"):
        ring.closed_loop_freq(corner_files, 14, 27.0, 3.3, wide.variant(2))


def test_frequency_run_without_its_stop_fails(corner_files, monkeypatch):
    fake_frequency_run(monkeypatch, 400, echoed="t_stop_us")
    with pytest.raises(MeasureError, match="freq_stop_us"):
        ring.closed_loop_freq(corner_files, 14, 27.0, 3.3, wide.variant(2))
