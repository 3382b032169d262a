import json
import shutil

import numpy as np
import pytest

import datasheet_records as records
from records import write_raw
from tabby_quad import datasheet
from tabby_quad.measure import MeasureError


def sine_record(freq=1.0e6, cycles=60, harmonics=((2, 1e-3), (3, 1e-2)), seed=5):
    t = records.uneven_time(0.0, cycles / freq, seed=seed)
    w = 2 * np.pi * freq
    v = 0.05 * np.cos(w * t + 0.3)
    for k, level in harmonics:
        v += 0.05 * level * np.cos(k * w * t - 0.7 * k)
    return t, v


# SPECTRUM

def test_spectrum_of_known_harmonics():
    t, v = sine_record(freq=1.013e6)
    bins, level, freq = datasheet.spectrum(t, v)
    assert freq == pytest.approx(1.013e6, rel=1e-6)
    assert level[np.argmin(np.abs(bins - freq))] == pytest.approx(0.0, abs=1e-6)
    found = dict(datasheet.harmonic_levels(bins, level, freq))
    assert found[2] == pytest.approx(-60.0, abs=0.2)
    assert found[3] == pytest.approx(-40.0, abs=0.2)
    assert found[4] < -90.0 and found[5] < -90.0


def test_spectrum_tells_harmonics_apart():
    t, v = sine_record(harmonics=((2, 1e-2), (3, 1e-3)))
    found = dict(datasheet.harmonic_levels(*datasheet.spectrum(t, v)))
    assert found[2] == pytest.approx(-40.0, abs=0.2)
    assert found[3] == pytest.approx(-60.0, abs=0.2)


def test_spectrum_needs_whole_cycles():
    t, v = sine_record(cycles=30)
    with pytest.raises(MeasureError, match="fewer than 50"):
        datasheet.spectrum(t, v)


def test_spectrum_rejects_garbled_time():
    t, v = sine_record()
    t[100] = t[99]
    with pytest.raises(MeasureError, match="time does not increase"):
        datasheet.spectrum(t, v)


# ENVELOPE

def test_envelope_of_known_growth():
    t = records.uneven_time(0.0, 100e-6, step=20e-9)
    tau, final = 10e-6, 0.1
    v = 0.5 * final * (1 - np.exp(-t / tau)) * np.cos(2 * np.pi * 1e6 * t)
    times, pp = datasheet.envelope(t + 5e-6, v, t0=5e-6)
    expected = final * (1 - np.exp(-times / tau))
    late = times > 5e-6
    assert np.max(np.abs(pp[late] - expected[late])) < 0.01 * final
    assert pp[-1] == pytest.approx(final, rel=1e-3)
    assert times[0] == pytest.approx(2.5e-6, abs=0.3e-6)


def test_envelope_needs_cycles():
    t = np.linspace(0.0, 3e-6, 300)
    with pytest.raises(MeasureError):
        datasheet.envelope(t, np.cos(2 * np.pi * 1e6 * t))


# STATISTICS

@pytest.mark.parametrize("values", [[1.0, 2.0, 3.0, 4.0, 5.0], [5.0, 1.0, 4.0, 2.0, 3.0]])
def test_statistics_of_known_samples(values):
    found = datasheet.statistics(values)
    sigma = np.sqrt(2.5)
    assert found["samples"] == 5
    assert found["mean"] == pytest.approx(3.0)
    assert found["sigma"] == pytest.approx(sigma)
    assert found["low"] == pytest.approx(3.0 - 3 * sigma)
    assert found["high"] == pytest.approx(3.0 + 3 * sigma)
    assert found["worst"] == pytest.approx(3.0 + 3 * sigma)


def test_worst_bound_of_a_negative_mean():
    found = datasheet.statistics([-3.0, -2.0, -1.0])
    assert found["worst"] == pytest.approx(2.0 + 3.0)


@pytest.mark.parametrize("values", [[1.0], [1.0, np.nan, 2.0]])
def test_statistics_reject_bad_samples(values):
    with pytest.raises(MeasureError):
        datasheet.statistics(values)


def test_share_within():
    assert datasheet.share_within([-1.5, -0.5, 0.2, 0.9, 1.1], 1.0) == pytest.approx(0.6)


# RECORDS

def test_run_folder_names():
    assert datasheet.parse_run_folder("tt") == ("tt", {}, None)
    assert datasheet.parse_run_folder("slow_cold_temp_-40.0_vdd_3.6") == ("slow_cold", {"temp": -40.0, "vdd": 3.6}, None)
    assert datasheet.parse_run_folder("tt_sample_12") == ("tt", {}, 12)
    with pytest.raises(MeasureError):
        datasheet.parse_run_folder("nokit_tt")
    with pytest.raises(MeasureError):
        datasheet.parse_run_folder("tt_temp")


def test_model_record_reads(tmp_path):
    records.model_run(tmp_path)
    model = datasheet.read_model(tmp_path, "slow_cold")
    assert model["sweep"].shape == (32, 2)
    assert model["samples_table"].shape == (500, 2)


@pytest.mark.parametrize("change, message", [
    (lambda m: m.pop("trim_share"), "lacks trim_share"),
    (lambda m: m.update(corner="fast_hot"), "not tt"),
    (lambda m: m.update(source="schematic"), "not model"),
    (lambda m: m.update(sweep=m["sweep"][:31]), "32"),
    (lambda m: m.update(sweep=m["sweep"][::-1]), "in order"),
    (lambda m: m["phase_err_deg"].pop("sigma"), "phase_err_deg must hold"),
    (lambda m: m["phase_err_deg"].update(sigma=2 * m["phase_err_deg"]["sigma"]), "does not match samples.csv"),
    (lambda m: m["amp_match_db"].update(mean=m["amp_match_db"]["mean"] + 0.01), "does not match samples.csv"),
])
def test_bad_model_record_fails(tmp_path, change, message):
    records.model_run(tmp_path)
    path = tmp_path / "tt" / "model.json"
    model = json.loads(path.read_text())
    change(model)
    path.write_text(json.dumps(model))
    with pytest.raises(MeasureError, match=message):
        datasheet.read_model(tmp_path, "tt")


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:-1], "499 samples"),
    (lambda lines: ["phase,amp"] + lines[1:], "header"),
    (lambda lines: lines[:5] + ["0.1;0.2"] + lines[6:], "not two numbers"),
])
def test_bad_samples_fail(tmp_path, edit, message):
    records.model_run(tmp_path)
    path = tmp_path / "tt" / "samples.csv"
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(MeasureError, match=message):
        datasheet.read_model(tmp_path, "tt")


def test_garbled_values_fail(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nidd,tt,lots,uA,schematic\n")
    with pytest.raises(MeasureError, match="not a number"):
        datasheet.read_values(tmp_path / "values.csv")
    (tmp_path / "values.csv").write_text("row,value\nidd,241\n")
    with pytest.raises(MeasureError, match="header"):
        datasheet.read_values(tmp_path / "values.csv")


def test_garbled_table_fails(tmp_path):
    (tmp_path / "table.md").write_text("| Row | Limit | Status |\n|---|---|---|\n| supply current | at most 300 |\n")
    with pytest.raises(MeasureError, match="2 cells for 3 columns"):
        datasheet.read_table(tmp_path / "table.md")


def test_ol_samples_read_from_each_run(tmp_path):
    records.signoff_run(tmp_path)
    table = datasheet.ol_samples(tmp_path / "spec")
    phases, matches = records.ol_phases()
    assert np.allclose(table[:, 0], phases) and np.allclose(table[:, 1], matches)


def test_missing_ol_sample_fails(tmp_path):
    records.signoff_run(tmp_path)
    shutil.rmtree(tmp_path / "spec" / "ol" / "tt_sample_7")
    with pytest.raises(MeasureError, match="49 mismatch samples"):
        datasheet.ol_samples(tmp_path / "spec")


def test_figure_printed_twice_fails(tmp_path):
    records.signoff_run(tmp_path)
    log = tmp_path / "spec" / "ol" / "tt_sample_3" / "command.log"
    log.write_text(log.read_text() + "phase_err_deg = 0.5\n")
    with pytest.raises(MeasureError, match="2 times"):
        datasheet.ol_samples(tmp_path / "spec")


def test_trim_log_against_values(tmp_path):
    records.signoff_run(tmp_path)
    spec = tmp_path / "spec"
    points = datasheet.trimmed_points(spec, datasheet.read_values(spec / "values.csv"))
    assert points == {corner: (code, pytest.approx(error)) for corner, (code, error) in records.TRIM.items()}
    log = spec / "trim" / "fast_hot_temp_27.0_vdd_3.3" / "command.log"
    log.write_text(log.read_text().replace("freq_err_pct = -0.18", "freq_err_pct = 0.18"))
    with pytest.raises(MeasureError, match="fast_hot"):
        datasheet.trimmed_points(spec, datasheet.read_values(spec / "values.csv"))


def test_drift_points(tmp_path):
    records.signoff_run(tmp_path)
    drift = datasheet.drift_points(tmp_path / "spec")
    assert drift["slow_cold"][0] == (-40.0, 3.0, pytest.approx(-1.4))
    assert len(drift["fast_hot"]) == 4


def test_missing_drift_run_fails(tmp_path):
    records.signoff_run(tmp_path)
    shutil.rmtree(tmp_path / "spec" / "drift" / "tt_temp_105.0_vdd_3.6")
    with pytest.raises(MeasureError, match="3 drift runs at tt"):
        datasheet.drift_points(tmp_path / "spec")


# WHOLE DATASHEET

def test_datasheet_from_small_records(tmp_path):
    args = records.project(tmp_path)
    assert datasheet.main(args) == 0
    text = (tmp_path / "doc" / "datasheet.md").read_text()
    assert text.splitlines()[2].startswith("Generated by `make datasheet`")
    assert "commit 0123abc" in text
    for name in ("freq_code", "phase_hist", "startup", "spectrum", "drift"):
        png = tmp_path / "doc" / "datasheet" / f"{name}.png"
        assert 0 < png.stat().st_size < 100_000
        assert f"(datasheet/{name}.png)" in text
    assert "(layout.png)" in text
    assert "is 1071.9 x 591.2 um, the bounding box of its top cell" in text
    assert "| THD of I and of Q | at most 1 | 0.22 / 0.21 |" in text
    assert "| offset servo decay ratio | at most 0.25 | 0 | 0.01 | 0 |" in text
    assert "H3 -40.0 dBc" in text and "H2 -60.0 dBc" in text
    assert "| offset servo | 43.2 % | 80.0 |" in text
    assert "- **noise_stretch**: the noise stretch row is missed" in text


@pytest.mark.parametrize("remove", [
    "signoff_run/spec/values.csv",
    "signoff_run/spec/table.md",
    "signoff_run/spec/startup/tt/startup_ramp.raw",
    "signoff_run/spec/osc/tt/osc.raw",
    "signoff_run/spec/noise/tt/noise_split.raw",
    "model/fast_hot/samples.csv",
    "model/tt/model.json",
    "pending",
    "signoff/limits.toml",
    "signoff_run/spec/osc/fast_hot/command.log",
    "tq_core.gds",
])
def test_missing_record_fails(tmp_path, capsys, remove):
    args = records.project(tmp_path)
    (tmp_path / remove).unlink()
    assert datasheet.main(args) == 1
    assert "error: datasheet:" in capsys.readouterr().err
    assert not (tmp_path / "doc" / "datasheet.md").exists()


def test_core_size_of_a_small_layout(tmp_path):
    records.layout_gds(tmp_path / "a.gds", width=300.0, height=120.5)
    assert datasheet.core_size(tmp_path / "a.gds") == pytest.approx((300.0, 120.5))
    records.layout_gds(tmp_path / "b.gds", width=120.5, height=300.0)
    assert datasheet.core_size(tmp_path / "b.gds") == pytest.approx((120.5, 300.0))


def test_core_size_of_a_layout_with_two_top_cells_fails(tmp_path):
    import klayout.db as db

    layout = db.Layout()
    for name in ("one", "two"):
        layout.create_cell(name).shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(tmp_path / "two.gds"))
    with pytest.raises(MeasureError, match="2 top cells"):
        datasheet.core_size(tmp_path / "two.gds")


def test_core_size_of_a_garbled_layout_fails(tmp_path):
    (tmp_path / "bad.gds").write_bytes(b"not a stream file")
    with pytest.raises(Exception):
        datasheet.core_size(tmp_path / "bad.gds")


def test_truncated_waveform_fails(tmp_path, capsys):
    args = records.project(tmp_path)
    raw = tmp_path / "signoff_run" / "spec" / "osc" / "tt" / "osc.raw"
    raw.write_bytes(raw.read_bytes()[:-1000])
    assert datasheet.main(args) == 1
    assert "data ends" in capsys.readouterr().err


def test_row_without_value_is_listed(tmp_path):
    args = records.project(tmp_path)
    values = tmp_path / "signoff_run" / "spec" / "values.csv"
    values.write_text("\n".join(line for line in values.read_text().splitlines() if not line.startswith("freq_drift,")) + "\n")
    assert datasheet.main(args) == 0
    text = (tmp_path / "doc" / "datasheet.md").read_text()
    assert "| frequency with the code held | at least -5, at most 5 |  |  |  | % | extracted core (drift) | no value: met" in text


def test_row_not_run_is_listed(tmp_path):
    args = records.project(tmp_path)
    table = tmp_path / "signoff_run" / "spec" / "table.md"
    table.write_text("\n".join(line for line in table.read_text().splitlines() if "offset servo" not in line) + "\n")
    assert datasheet.main(args) == 0
    assert "| offset servo decay ratio | | | | |  | schematic (servo) | not run in these records |" in \
        (tmp_path / "doc" / "datasheet.md").read_text()


def test_stray_table_row_fails(tmp_path, capsys):
    args = records.project(tmp_path)
    table = tmp_path / "signoff_run" / "spec" / "table.md"
    table.write_text(table.read_text() + "| a row nobody wrote | at most 1 | 0 | | tt | 0 | 0 | met |\n")
    assert datasheet.main(args) == 1
    assert "a row nobody wrote" in capsys.readouterr().err


def test_supply_current_of_every_corner(tmp_path):
    args = records.project(tmp_path)
    assert datasheet.main(args) == 0
    text = (tmp_path / "doc" / "datasheet.md").read_text()
    assert "241.0 uA at tt" in text and "185.1 uA at slow_cold" in text and "313.6 uA at fast_hot" in text


def test_supply_current_log_against_values(tmp_path, capsys):
    args = records.project(tmp_path)
    log = tmp_path / "signoff_run" / "spec" / "osc" / "tt" / "command.log"
    log.write_text(log.read_text().replace("idd_ua = 241.0", "idd_ua = 251.0"))
    assert datasheet.main(args) == 1
    assert "supply current at tt" in capsys.readouterr().err


def test_short_startup_record_fails(tmp_path, capsys):
    args = records.project(tmp_path)
    t = np.linspace(0, 2e-6, 400)
    write_raw(tmp_path / "signoff_run" / "spec" / "startup" / "tt" / "startup_ramp.raw",
              {"time": t, "v(ip)": np.cos(6.28e6 * t), "v(in)": 0 * t, "v(qp)": np.sin(6.28e6 * t), "v(qn)": 0 * t})
    assert datasheet.main(args) == 1
    assert "cycles" in capsys.readouterr().err


def test_empty_commit_fails(tmp_path, capsys):
    args = records.project(tmp_path)
    args[args.index("--commit") + 1] = ""
    assert datasheet.main(args) == 1
    assert "not a git commit" in capsys.readouterr().err


@pytest.mark.parametrize("where, corner", [
    ("tt temp=27 vdd=3.3", "tt"), ("tt, 3sigma of 50 samples", "tt"),
    ("slow_cold", "slow_cold"), ("fast_hot temp=105", "fast_hot")])
def test_corner_of_a_values_field(where, corner):
    assert datasheet.corner_of(where) == corner


def test_mismatch_rows_fill_the_typical_cell():
    specs = [{"name": "phase_err_mc", "figure": "ol.phase_err_deg", "samples": 50, "unit": "deg",
              "about": "phase error, mean -/+ 3 sigma"}]
    values = [{"row": "phase_err_mc", "where": "tt, 3sigma of 50 samples", "value": v} for v in (-0.2674, 0.2258)]
    table = [{"Row": "phase error, mean -/+ 3 sigma", "Limit": "at least -1, at most 1", "Status": "met"}]
    line = datasheet.electrical_table(specs, values, table).splitlines()[-1]
    assert "| -0.2674 / 0.2258 |  |  |" in line and "no value" not in line


def test_load_skew_of_every_corner(tmp_path):
    args = records.project(tmp_path)
    assert datasheet.main(args) == 0
    text = (tmp_path / "doc" / "datasheet.md").read_text()
    assert "adds 0.032 deg at tt, 0.038 deg at slow_cold, 0.026 deg at fast_hot" in text


def test_missing_load_skew_fails(tmp_path, capsys):
    args = records.project(tmp_path)
    found = sorted(tmp_path.rglob("values.csv"))
    assert found
    for path in found:
        lines = [line for line in path.read_text().splitlines()
                 if not (line.startswith("pin_load_skew,") and ",slow_cold," in line)]
        path.write_text("\n".join(lines) + "\n")
    assert datasheet.main(args) == 1
    assert "pin_load_skew" in capsys.readouterr().err


# SECOND RING

def wide_record(tmp_path):
    records.wide_model_run(tmp_path)
    return tmp_path / "model_wide.json"


def test_wide_section_from_small_records(tmp_path):
    args = records.project(tmp_path)
    assert datasheet.main(args) == 0
    text = (tmp_path / "doc" / "datasheet.md").read_text()
    section = text[text.index(datasheet.WIDE_HEADING):]
    assert 0 < (tmp_path / "doc" / "datasheet" / "wide_code.png").stat().st_size < 100_000
    assert "(datasheet/wide_code.png)" in section
    assert "| c0 .. c3 | input |" in section
    assert "| 2 | 0.250 | 13 | 0.2499 | -0.02 | extracted core (trim_n2) |" in section
    assert "| 15 | 1.8750 | 1.8816 | -0.35 |" in section
    assert "commit 4567def" in section and "make wide-model, commit fedcba9" in section
    assert "| n = 15: start-up in periods | at most 150 | 188 |" in section
    assert "model against transistors (wide_model)" in section
    assert "gap from 0.150 to 0.196 MHz" in section


@pytest.mark.parametrize("remove", [
    "wide_model/model_wide.json",
    "wide_run/spec/values.csv",
    "wide_run/spec/table.md",
    "wide_run/spec/trim_n15/tt/command.log",
    "signoff/wide.toml",
])
def test_missing_wide_record_fails(tmp_path, capsys, remove):
    args = records.project(tmp_path)
    (tmp_path / remove).unlink()
    assert datasheet.main(args) == 1
    assert "error: datasheet:" in capsys.readouterr().err
    assert not (tmp_path / "doc" / "datasheet.md").exists()


def test_wide_model_record_reads(tmp_path):
    wide = datasheet.read_wide_model(wide_record(tmp_path).parent)
    assert list(wide["sweeps"]) == list(range(1, 16))
    assert wide["sweeps"][8][16] == pytest.approx(1e6)
    assert wide["rows"][15]["err_pct"] == -0.352
    assert wide["freq_err_pct"] == 0.634


def edit_record(path, change):
    record = json.loads(path.read_text())
    change(record)
    path.write_text(json.dumps(record))


@pytest.mark.parametrize("change, message", [
    (lambda r: r["coarse"].pop("7"), "n = 7"),
    (lambda r: r.update(source="transistors"), "not model"),
    (lambda r: r.update(corner="fast_hot"), "not tt"),
    (lambda r: r.pop("rows"), "lacks rows"),
    (lambda r: r["rows"]["8"].pop("ring_hz"), "n = 8 must hold"),
    (lambda r: r["rows"]["15"].update(err_pct=-0.5), "err_pct at n = 15"),
    (lambda r: r["rows"]["2"].update(model_hz="fast"), "not a number"),
    (lambda r: r["coarse"]["3"]["sweep"].pop(), "n = 3 must be 32"),
    (lambda r: r["coarse"]["4"]["sweep"][5].__setitem__(1, -1.0), "n = 4 must be 32"),
    (lambda r: r["coarse"]["4"]["sweep"].reverse(), "not 0 to 31"),
])
def test_bad_wide_model_record_fails(tmp_path, change, message):
    path = wide_record(tmp_path)
    edit_record(path, change)
    with pytest.raises(MeasureError, match=message):
        datasheet.read_wide_model(tmp_path)


def test_garbled_wide_model_record_fails(tmp_path):
    path = wide_record(tmp_path)
    path.write_text(path.read_text()[:-20])
    with pytest.raises(MeasureError, match="model_wide.json"):
        datasheet.read_wide_model(tmp_path)


@pytest.mark.parametrize("errors, stated", [
    ({"2": 0.634, "8": 0.287, "15": -0.9}, -0.9),
    ({"2": -0.9, "8": 0.287, "15": 0.634}, -0.9),
])
def test_wide_model_worst_in_both_orders(tmp_path, errors, stated):
    path = wide_record(tmp_path)

    def change(record):
        for n, error in errors.items():
            row = record["rows"][n]
            row["ring_hz"] = row["model_hz"] / (1 + error / 100)
            row["err_pct"] = error
        record["freq_err_pct"] = stated

    edit_record(path, change)
    assert datasheet.read_wide_model(tmp_path)["freq_err_pct"] == stated
    edit_record(path, lambda record: record.update(freq_err_pct=0.634))
    with pytest.raises(MeasureError, match="largest error"):
        datasheet.read_wide_model(tmp_path)


def test_wide_trim_log_against_values(tmp_path):
    records.wide_signoff_run(tmp_path)
    spec = tmp_path / "spec"
    points = datasheet.wide_trim_points(spec, datasheet.read_values(spec / "values.csv"))
    assert points[2][0] == 13 and points[2][1] == pytest.approx(0.249946e6)
    log = spec / "trim_n8" / "tt" / "command.log"
    log.write_text(log.read_text().replace("freq_mhz = 0.99468", "freq_mhz = 0.99568"))
    with pytest.raises(MeasureError, match="disagree"):
        datasheet.wide_trim_points(spec, datasheet.read_values(spec / "values.csv"))


@pytest.mark.parametrize("reverse", [False, True])
def test_coverage_finds_each_gap(reverse):
    sweeps = {n: np.linspace(0.8, 1.25, 32) * n for n in range(1, 6)}
    sweeps[4] = np.linspace(4.5, 6.0, 32)  # clear of n = 3 (up to 3.75), overlapping n = 5 (from 4.0)
    low, high, gaps = datasheet.coverage(dict(sorted(sweeps.items(), reverse=reverse)))
    assert (low, high) == (0.8, 6.25)
    assert gaps == [(1, 1.25, 1.6), (3, 3.75, 4.5)]


def test_coverage_without_gap():
    assert datasheet.coverage({n: np.linspace(0.8, 1.25, 32) * n for n in range(2, 6)})[2] == []


def test_wide_section_alone_replaces_its_own(tmp_path):
    args = records.project(tmp_path)
    doc = tmp_path / "doc"
    doc.mkdir()
    (doc / "datasheet.md").write_text("# tabby-quad datasheet\n\n## Layout\n\nkept\n")
    only = [a for a in args if a not in ("--commit", "0123abc")] + ["--wide-only"]
    assert datasheet.main(only) == 0
    first = (doc / "datasheet.md").read_text()
    assert first.startswith("# tabby-quad datasheet\n\n## Layout\n\nkept\n\n## Second ring (tq_wtop)\n")
    assert datasheet.main(only) == 0
    assert (doc / "datasheet.md").read_text() == first
    assert first.count(datasheet.WIDE_HEADING) == 1


def test_wide_section_alone_needs_a_datasheet(tmp_path, capsys):
    args = records.project(tmp_path)
    only = [a for a in args if a not in ("--commit", "0123abc")] + ["--wide-only"]
    assert datasheet.main(only) == 1
    assert "datasheet.md is missing" in capsys.readouterr().err


def test_wide_bench_sources():
    assert datasheet.source_of({"figure": "osc_n2.amp_mvpp"}) == "extracted core (osc_n2)"
    assert datasheet.source_of({"figure": "startup_en_n15.cycles"}) == "extracted core (startup_en_n15)"
    assert datasheet.source_of({"figure": "wide_model.freq_err_pct"}) == "model against transistors (wide_model)"
    assert datasheet.source_of({"figure": "idac.step_pct"}) == "schematic (idac)"
