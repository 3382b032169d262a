import re
import shutil
from pathlib import Path

import pytest

from tabby_quad import ring
from tabby_quad.measure import MeasureError

CASES = Path(__file__).parent / "cases"


# NGSPICE LOG

def test_clean_log_has_no_error():
    assert ring.log_errors((CASES / "clean_log.txt").read_text()) == []


def test_timestep_too_small_is_an_error():
    found = ring.log_errors((CASES / "timestep_log.txt").read_text())
    assert len(found) == 1 and "Timestep too small" in found[0]


@pytest.mark.parametrize("line", ["fatal: no memory", "ERROR: unknown subckt", "error: servo: no excursion"])
def test_error_lines(line):
    assert ring.log_errors(f"Note: a note\n{line}\n") == [line]


def run_case(tmp_path, name, may_fail=()):
    shutil.copy(CASES / f"{name}.sp", tmp_path)
    text = (tmp_path / f"{name}.sp").read_text()
    ring.simulate(tmp_path, name, text, may_fail)
    return (tmp_path / f"{name}.log").read_text()


def test_failed_measure_voids_the_run(tmp_path):
    with pytest.raises(MeasureError, match="tcross"):
        run_case(tmp_path, "failed_meas")


def test_failed_measure_that_the_caller_expects(tmp_path):
    log = run_case(tmp_path, "failed_meas", may_fail=("tcross",))
    assert "peak" in log


def test_expression_on_a_missing_vector_voids_the_run(tmp_path):
    with pytest.raises(MeasureError, match="ngspice reported"):
        run_case(tmp_path, "bad_vector")


def test_nonzero_exit_voids_the_run(tmp_path):
    text = (CASES / "failed_meas.sp").read_text().replace(".endc", "quit 1\n.endc")
    with pytest.raises(MeasureError, match="exit 1"):
        ring.simulate(tmp_path, "quits", text, may_fail=("tcross",))


# DECKS

@pytest.fixture
def corner_files(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib models.lib mos_tt\n.temp 27\n.param vdd=3.3\n")
    netlist = tmp_path / "cells.spice"
    cells = [path for path in sorted((ring.ROOT / "spice").glob("*.spice")) if path.name != "tq_top.spice"]
    netlist.write_text("* cells\n" + "\n".join(path.read_text() for path in cells))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def test_bench_deck_sets_code_corner_and_keeps_the_bench(corner_files):
    text = ring.bench_deck("osc_run", "osc.sp", 14, -40.0, 3.0)
    bench = (ring.ROOT / "benches" / "osc.sp").read_text()
    assert ".param code=14\n" in text and ".param code=16" not in text
    assert ".temp -40.0\n.param vdd=3.0\n" in text
    assert ".temp 27" not in text and ".param vdd=3.3" not in text
    assert "$ROOT" not in text
    for line in bench.splitlines()[1:]:
        if line.startswith(("Vsup", "Ven", "Ikick", ".control", "tran")):
            assert line in text


def test_frequency_run_takes_the_osc_deck_with_its_own_analysis(corner_files):
    control = ring.FREQUENCY_RUN.format(name="ring_code3", saves="save v(xdut.a)")
    text = ring.bench_deck("ring_code3", "osc.sp", 3, 27.0, 3.3, control)
    bench = (ring.ROOT / "benches" / "osc.sp").read_text()
    for line in bench.splitlines():
        if line.startswith(("Vsup", "Rsup", "Ven", "Ren", "Ikick", ".save")):
            assert line in text
    assert "write ring_code3.raw" in text and "save v(xdut.a)" in text
    assert "write osc.raw" not in text
    assert text.count(".control") == 1 and text.count(".endc") == 1


def test_bench_deck_without_a_code_line_fails(corner_files):
    with pytest.raises(MeasureError, match="code"):
        ring.bench_deck("servo", "servo.sp", 14, 27.0, 3.3)


def test_bench_deck_without_a_code_keeps_the_deck(corner_files):
    text = ring.bench_deck("npn_vt", "npn_vt.sp", None, -40.0, 3.0)
    assert ".temp -40.0\n.param vdd=3.0\n" in text and "nvt_mv" in text


def test_deck_figures_are_the_echoed_numbers(tmp_path):
    log = tmp_path / "osc.log"
    log.write_text((CASES / "clean_log.txt").read_text() + "t_step_us = nan?\n")
    assert ring.deck_figures(log) == [("idd_start_ua", 239.302)]


def test_command_without_its_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert ring.main(["ring", "osc"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
    assert ring.main(["ring", "servo"]) == 2


def test_osc_deck_saves_every_npn_node_of_the_simulated_netlist(corner_files):
    text = ring.bench_deck("osc_run", "osc.sp", 14, -40.0, 3.0)
    assert ring.NPN_SAVES not in text
    assert "* 474 npn13G2 under xdut" in text
    assert ".save v(xdut.xcore.xapf1.e)" in text


def test_npn_saves_fail_on_a_netlist_without_the_core(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* cells\n" + (ring.ROOT / "spice" / "tq_gain.spice").read_text())
    with pytest.raises(MeasureError):
        ring.npn_saves(cells)


def test_drawn_core_and_bias_units_are_merged_at_nominal(corner_files):
    cells = corner_files / "cells.spice"
    bias = (ring.ROOT / "spice" / "tq_bias.spice").read_text()
    cells.write_text((CASES / "extracted_core.spice").read_text() + bias)
    line = ring.cells_include()
    merged = corner_files / "cells_merged.spice"
    assert line == f".include {merged}"
    text = merged.read_text()
    assert "* tq_core: 2 shorted dummies dropped, 2 parallel MOS units merged" in text
    assert "m=3" in text and "X4 " not in text
    assert "* tq_bias: 318 parallel npn13G2 units merged" in text
    assert "Xq1a base base vss vss npn13G2 Nx=1 selft=0 m=64" in text
    assert "Xq2a coll2 base emit2 vss npn13G2 Nx=1 selft=0 m=256" in text
    assert "Xq1b " not in text and "Xq2b " not in text


def test_netlist_stays_whole_under_mismatch(corner_files):
    cells = corner_files / "cells.spice"
    bias = (ring.ROOT / "spice" / "tq_bias.spice").read_text()
    cells.write_text((CASES / "extracted_core.spice").read_text() + bias)
    header = corner_files / "header.spice"
    header.write_text("* tt\n.lib models.lib mos_tt_mismatch\n.temp 27\n.param vdd=3.3\n")
    assert ring.cells_include() == f".include {cells}"
    assert not (corner_files / "cells_merged.spice").exists()


def test_schematic_core_keeps_its_units_and_the_bias_cell_is_merged(corner_files):
    line = ring.cells_include()
    merged = corner_files / "cells_merged.spice"
    assert line == f".include {merged}"
    text = merged.read_text()
    assert "* tq_core:" not in text
    assert "* tq_bias: 318 parallel npn13G2 units merged" in text


def test_netlist_without_the_bias_cell_fails(corner_files):
    (corner_files / "cells.spice").write_text((CASES / "extracted_core.spice").read_text())
    with pytest.raises(MeasureError, match="tq_bias"):
        ring.cells_include()


# CODE RANGE ENDS

def test_code_ends_run_codes_0_and_31_at_the_trim_conditions(tmp_path, monkeypatch):
    runs = []

    def frequency(folder, code, temp, vdd):
        runs.append((code, temp, vdd))
        return {0: 0.99e6, 31: 1.02e6}[code]

    monkeypatch.setattr(ring, "closed_loop_freq", frequency)
    figures = dict(ring.code_ends(tmp_path))
    assert runs == [(0, 27.0, 3.3), (31, 27.0, 3.3)]
    assert figures["freq_c0_mhz"] == pytest.approx(0.99)
    assert figures["err_c0_pct"] == pytest.approx(-1.0)
    assert figures["freq_c31_mhz"] == pytest.approx(1.02)
    assert figures["err_c31_pct"] == pytest.approx(2.0)


def test_code_ends_print_no_code(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(ring, "closed_loop_freq", lambda folder, code, temp, vdd: 1e6 + code * 1e3)
    assert ring.main(["ring", "codes"]) == 0
    out = capsys.readouterr().out
    assert "code =" not in out
    assert "freq_c31_mhz = 1.031" in out


def test_code_ends_fail_with_their_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def failed(folder, code, temp, vdd):
        raise ring.MeasureError("ngspice failed")

    monkeypatch.setattr(ring, "closed_loop_freq", failed)
    assert ring.main(["ring", "codes"]) == 1


def fake_ol_runs(monkeypatch, outcomes):
    """ring.simulate replaced: each try writes its log and fails or passes as OUTCOMES say."""
    gmins = []

    def simulate(folder, name, text, may_fail=()):
        gmin = re.search(r"^\.option gmin=(\S+)$", text, re.M).group(1)
        gmins.append(gmin)
        (Path(folder) / f"{name}.sp").write_text(text)
        outcome = outcomes[len(gmins) - 1]
        (Path(folder) / f"{name}.log").write_text("Note: Transient op started\n" if outcome == "fallback" else "ok\n")
        if outcome == "error":
            raise MeasureError(f"ngspice reported on {name}: Error: operating point")

    monkeypatch.setattr(ring, "simulate", simulate)
    return gmins


def test_ol_run_tries_the_next_gmin_after_a_missed_operating_point(corner_files, monkeypatch):
    gmins = fake_ol_runs(monkeypatch, ["error", "fallback", "ok"])
    assert ring.ol_run(corner_files, 16, 27.0, 3.3) == pytest.approx(1e-11)
    assert gmins == ["1e-12", "1e-10", "1e-11"]
    assert (corner_files / "ol_missed_gmin1e-12.log").exists()
    assert "Transient op" in (corner_files / "ol_missed_gmin1e-10.log").read_text()
    assert (corner_files / "ol.log").read_text() == "ok\n"


def test_ol_run_stops_at_the_first_solved_try(corner_files, monkeypatch):
    gmins = fake_ol_runs(monkeypatch, ["ok", "error", "error"])
    assert ring.ol_run(corner_files, 16, 27.0, 3.3, name="ol_seed") == pytest.approx(1e-12)
    assert gmins == ["1e-12"]
    assert not list(corner_files.glob("ol_seed_missed_*"))


def test_ol_run_reaches_the_last_gmin(corner_files, monkeypatch):
    gmins = fake_ol_runs(monkeypatch, ["error", "fallback", "error", "error", "ok"])
    assert ring.ol_run(corner_files, 16, 27.0, 3.3) == pytest.approx(3e-10)
    assert gmins == ["1e-12", "1e-10", "1e-11", "3e-11", "3e-10"]
    assert len(list(corner_files.glob("ol_missed_gmin*.log"))) == 4


def test_ol_run_fails_when_every_gmin_misses(corner_files, monkeypatch):
    fake_ol_runs(monkeypatch, ["error", "fallback", "error", "fallback", "error"])
    with pytest.raises(MeasureError, match="no operating point at any gmin"):
        ring.ol_run(corner_files, 16, 27.0, 3.3)
