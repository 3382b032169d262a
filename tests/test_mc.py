import math
import shutil
from pathlib import Path

import numpy as np
import pytest

import quadrature
import records
from tabby_quad import mc
from tabby_quad.measure import MeasureError

CASES = Path(__file__).parent / "cases"


# OPERATING POINTS

def test_three_solved_operating_points_pass():
    assert mc.check_operating_points(CASES / "op_three_log.txt") == 3


def test_transient_fallback_fails():
    with pytest.raises(MeasureError, match="fell back"):
        mc.check_operating_points(CASES / "op_fallback_log.txt")


def test_missing_operating_point_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("No. of Data Rows : 1\nNo. of Data Rows : 1\n")
    with pytest.raises(MeasureError, match="2 operating points"):
        mc.check_operating_points(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        mc.check_operating_points(tmp_path / "run.log")


# VALUES.CSV

def test_samples_come_back_in_sample_order():
    rows = mc.read_values(CASES / "mc_values.csv")
    assert mc.samples(rows, "trim_step_mc") == [1.38, 1.41, 1.45]
    assert mc.nominal(rows, "freq_code0", "fast_hot") == pytest.approx(0.9982)
    assert mc.nominal(rows, "if_c16_mc", "tt, sigma/mean of 2 samples") == pytest.approx(0.0141)


def test_a_missing_sample_fails():
    rows = mc.read_values(CASES / "mc_values_gap.csv")
    with pytest.raises(MeasureError, match="lacks samples"):
        mc.samples(rows, "trim_step_mc")


def test_a_garbled_value_fails():
    with pytest.raises(MeasureError, match="n/a"):
        mc.read_values(CASES / "mc_values_garbled.csv")


def test_other_columns_fail():
    with pytest.raises(MeasureError, match="columns"):
        mc.read_values(CASES / "mc_values_columns.csv")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        mc.read_values(tmp_path / "values.csv")


def test_missing_row_and_corner_fail():
    rows = mc.read_values(CASES / "mc_values.csv")
    with pytest.raises(MeasureError, match="not in the record"):
        mc.samples(rows, "if1_c0")
    with pytest.raises(MeasureError, match="no samples at slow_cold"):
        mc.samples(rows, "trim_step_mc", corner="slow_cold")
    with pytest.raises(MeasureError, match="no value at tt"):
        mc.nominal(rows, "freq_code0", "tt")


# STATISTICS

def test_mean_and_sample_sigma():
    mean, sigma = mc.mean_sigma([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(math.sqrt(5.0 / 3.0))


def test_one_sample_has_no_spread():
    with pytest.raises(MeasureError):
        mc.mean_sigma([1.0])


def test_sigma_in_percent_of_mean():
    assert mc.sigma_pct([15.15, 14.85]) == pytest.approx(100 * math.sqrt(2 * 0.15 ** 2) / 15.0)


def test_ratio_spread_in_both_orders():
    first, second = [15.15, 14.85], [15.0, 15.0]
    assert mc.ratio_sigma_pct(first, second) == pytest.approx(1.41421, rel=1e-4)
    assert mc.ratio_sigma_pct(second, first) == pytest.approx(1.41421, rel=2e-3)


def test_equal_shift_of_both_stages_leaves_no_ratio_spread():
    assert mc.ratio_sigma_pct([14.0, 16.0], [14.0, 16.0]) == pytest.approx(0.0, abs=1e-12)


def test_unequal_sample_counts_fail():
    with pytest.raises(MeasureError, match="3 samples against 2"):
        mc.ratio_sigma_pct([1.0, 2.0, 3.0], [1.0, 2.0])


def test_geometric_mean():
    assert mc.geometric_mean([4.0, 9.0], [1.0, 4.0]) == pytest.approx([2.0, 6.0])
    with pytest.raises(MeasureError):
        mc.geometric_mean([4.0], [0.0])


@pytest.mark.parametrize("values, answer", [
    ([1.38, 1.45, 1.41], (1.45, 2, 2)),
    ([1.41, 1.45, 1.38], (1.45, 2, 2)),
    ([1.45, 1.38, 1.39], (1.45, 1, 1)),
    ([1.39, 1.38, 1.45], (1.45, 3, 1)),
])
def test_largest_step_and_count_in_both_orders(values, answer):
    assert mc.steps_over(values) == answer


def test_a_step_at_the_limit_is_not_over():
    assert mc.steps_over([1.4, 1.3]) == (1.4, 1, 0)


def test_no_steps_fail():
    with pytest.raises(MeasureError):
        mc.steps_over([])


# TRIM MARGINS

def test_fast_margin():
    # code 0 at 0.9982 MHz: a part 1.18 % faster still lands at +1 %
    assert mc.fast_margin_pct(0.9982e6) == pytest.approx(100 * (1.01 / 0.9982 - 1))
    assert mc.fast_margin_pct(1.02e6) < 0


def test_slow_margin():
    assert mc.slow_margin_pct(1.015e6) == pytest.approx(100 * (1 - 0.99 / 1.015))
    assert mc.slow_margin_pct(0.98e6) < 0


def test_margins_reject_no_frequency():
    with pytest.raises(MeasureError):
        mc.fast_margin_pct(0.0)
    with pytest.raises(MeasureError):
        mc.slow_margin_pct(-1.0)


def test_deviations_from_the_mean():
    assert mc.deviations_pct([0.99, 1.01]) == pytest.approx([-1.0, 1.0])


def test_shares_tell_fast_from_slow():
    deviations = [-3.0, -2.0, 0.4, 2.0]
    assert mc.share_fast(deviations, 1.0) == pytest.approx(0.75)
    assert mc.share_slow(deviations, 1.0) == pytest.approx(0.5)
    assert mc.share_slow(deviations, 2.5) == pytest.approx(0.75)


def test_a_sample_on_the_margin_is_inside():
    assert mc.share_fast([1.0, 1.5], 1.0) == pytest.approx(0.5)
    assert mc.share_slow([-1.0, -1.5], 1.0) == pytest.approx(0.5)


def test_no_samples_share_fails():
    with pytest.raises(MeasureError):
        mc.share_fast([], 1.0)
    with pytest.raises(MeasureError):
        mc.share_slow([], 1.0)


# RING WITHOUT SERVOS

def noservo_run(folder, case, offset_ab=0.004, offset_mn=-0.001):
    t, vi, vq = quadrature.record(case)
    ones = np.ones_like(t)
    vectors = {
        "time": t,
        "v(ip)": 1.4 + 0.5 * vi, "v(in)": 1.4 - 0.5 * vi,
        "v(qp)": 1.4 + 0.5 * vq, "v(qn)": 1.4 - 0.5 * vq,
        "v(xdut.a)": 2.2 + offset_ab * ones + 2.5 * vi, "v(xdut.b)": 2.2 * ones - 2.5 * vi,
        "v(xdut.m)": 2.2 + offset_mn * ones + 2.5 * vq, "v(xdut.n)": 2.2 * ones - 2.5 * vq,
    }
    records.write_raw(Path(folder) / "osc_noservo.raw", vectors)


def figures(results):
    return dict(results)


@pytest.mark.parametrize("case, phase", [("lead_0p3", 0.3), ("lag_0p3", -0.3)])
def test_noservo_phase_error_in_both_orders(tmp_path, case, phase):
    noservo_run(tmp_path, case)
    result = figures(mc.noservo_figures(tmp_path))
    assert result["phase_err_deg"] == pytest.approx(phase, abs=0.01)
    assert result["freq_mhz"] == pytest.approx(1.0, abs=1e-4)
    assert result["amp_match_db"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("case, match", [("q_half", 6.0206), ("i_half", -6.0206)])
def test_noservo_amplitude_match_in_both_orders(tmp_path, case, match):
    noservo_run(tmp_path, case)
    result = figures(mc.noservo_figures(tmp_path))
    assert result["amp_match_db"] == pytest.approx(match, abs=0.01)


def test_noservo_node_pair_offsets(tmp_path):
    noservo_run(tmp_path, "lead_0p3", offset_ab=0.004, offset_mn=-0.001)
    result = figures(mc.noservo_figures(tmp_path))
    # the record's own +/-2 mV output offsets reach each pair five times over
    assert result["off_ab_mv"] == pytest.approx(4.0 + 10.0, abs=0.02)
    assert result["off_mn_mv"] == pytest.approx(-1.0 - 10.0, abs=0.02)


def test_noservo_without_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        mc.noservo_figures(tmp_path)


def test_noservo_without_pair_vectors_fails(tmp_path):
    t, vi, vq = quadrature.record("lead_0p3")
    records.write_raw(tmp_path / "osc_noservo.raw", {
        "time": t, "v(ip)": vi, "v(in)": 0 * vi, "v(qp)": vq, "v(qn)": 0 * vq})
    with pytest.raises(MeasureError, match="xdut.a"):
        mc.noservo_figures(tmp_path)


# REPORT

def write_values(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["row,where,value,unit,netlist"]
    for name, where, value in rows:
        lines.append(f"{name},{where},{value},x,schematic")
    path.write_text("\n".join(lines) + "\n")


def if_rows(first, second):
    rows = []
    for k, (a, b) in enumerate(zip(first, second), 1):
        for code, scale in ((0, 57 / 73), (16, 1.0), (31, 88 / 73)):
            rows += [(f"if1_c{code}", f"tt sample {k}", a * scale), (f"if2_c{code}", f"tt sample {k}", b * scale)]
        rows += [("trim_step_mc", f"tt sample {k}", (1.38, 1.45, 1.41)[k - 1]),
                 ("trim_low_mc", f"tt sample {k}", -21.0 - 0.01 * k),
                 ("trim_high_mc", f"tt sample {k}", 21.0 + 0.01 * k)]
    return rows


def test_report_of_if_spread_and_margins(tmp_path):
    # geometric means 15.15, 14.85 and 15.0: +1 %, -1 % and 0 about their mean
    write_values(tmp_path / "if_spread" / "spec" / "values.csv",
                 if_rows([15.15, 14.85, 15.0], [15.15, 14.85, 15.0]))
    codes = [("freq_code0", corner, f0) for corner, f0 in (("tt", 0.81), ("slow_cold", 0.67), ("fast_hot", 1.0))]
    codes += [("freq_code31", corner, f31) for corner, f31 in (("tt", 1.22), ("slow_cold", 1.005), ("fast_hot", 1.5))]
    write_values(tmp_path / "codes" / "spec" / "values.csv", codes)
    lines, errors = mc.report(tmp_path)
    text = "\n".join(lines)
    assert "if1/if2 at code 16: sigma 0 %" in text
    assert "largest code step 1.45 % (sample 2), 2 of 3 samples above 1.4 %" in text
    assert "code 0 against mid-code: worst -21.01 %; code 31: worst 21.01 %" in text
    # fast: code 0 at 1.000 MHz leaves 1 %, so the +1 % sample sits on it; slow: 1 - 0.99/1.005
    assert "fast margin (fast_hot, code 0) 1 %: 100 % of 3 I_F samples inside" in text
    assert "slow margin (slow_cold, code 31) 1.49 %: 100 % of 3 I_F samples inside" in text
    assert len(errors) == 6


def test_report_shares_tell_fast_from_slow(tmp_path):
    # +2 %, -0.5 % and -1.5 % samples against a fast margin of 1 % and a slow one of 1.49 %
    first = [15.0 * 1.02, 15.0 * 0.995, 15.0 * 0.985]
    mean = sum(first) / 3
    write_values(tmp_path / "if_spread" / "spec" / "values.csv", if_rows(first, first))
    codes = [("freq_code0", c, 1.0) for c in ("tt", "slow_cold", "fast_hot")]
    codes += [("freq_code31", c, 1.005) for c in ("tt", "slow_cold", "fast_hot")]
    write_values(tmp_path / "codes" / "spec" / "values.csv", codes)
    text = "\n".join(mc.report(tmp_path)[0])
    deviations = [100 * (v / mean - 1) for v in first]
    assert sum(d <= 1.0 for d in deviations) == 2 and sum(d >= -1.4925 for d in deviations) == 2
    assert "fast margin (fast_hot, code 0) 1 %: 67 % of 3 I_F samples inside" in text
    assert "slow margin (slow_cold, code 31) 1.49 %: 67 % of 3 I_F samples inside" in text


def test_report_without_records_fails_every_section(tmp_path):
    lines, errors = mc.report(tmp_path)
    assert len(errors) == 8
    assert all("missing" in line or "holds no tt samples" in line for line in lines if "error" in line)


def osc_rows(corner, phases, thd_q):
    rows = []
    for k, (phase, thd) in enumerate(zip(phases, thd_q), 1):
        where = f"{corner} sample {k}"
        rows += [("phase_err_osc_mc", where, phase), ("amplitude_osc_mc", where, 98.0),
                 ("amplitude_osc_mc", where, 99.0), ("thd_osc_mc", where, 0.4),
                 ("thd_osc_mc", where, thd), ("freq_osc_mc", where, 0.99)]
    return rows


def test_closed_loop_report_keeps_each_corner_apart(tmp_path):
    rows = osc_rows("slow_cold", [0.1, -0.1], [0.5, 1.2]) + osc_rows("fast_hot", [0.3, 0.2, 0.1], [0.2, 0.3, 0.4])
    write_values(tmp_path / "osc_extremes" / "spec" / "values.csv", rows)
    lines, _ = mc.report(tmp_path)
    text = "\n".join(lines)
    assert "slow_cold sample 2: phase error -0.1000 deg, 98.00 / 99.00 mVpp, THD 0.400 / 1.200 %" in text
    assert "fast_hot sample 3: phase error +0.1000 deg" in text
    assert "slow_cold sample 3" not in text
    assert "fast_hot sample 4" not in text


def test_closed_loop_report_without_a_corner_fails(tmp_path):
    write_values(tmp_path / "osc_extremes" / "spec" / "values.csv", osc_rows("slow_cold", [0.1, 0.2], [0.5, 0.6]))
    lines, errors = mc.report(tmp_path)
    assert "closed loop under mismatch at the extremes (osc_extremes)" in errors
    assert any("no samples at fast_hot" in line for line in lines)


def test_report_entry_fails_on_missing_records(tmp_path, capsys):
    assert mc.main(["mc", "report", str(tmp_path)]) == 1
    assert mc.main(["mc", "nothing"]) == 2


# START-UP RESIDUALS

def startup_records(folder, final_ab=(0.0005, -0.0002), final_mn=(-0.001, 0.0003)):
    t = np.linspace(0.0, 200e-6, 20001)
    for case, ab, mn in zip(("ramp", "en"), final_ab, final_mn):
        decay = np.exp(-t / 20e-6)
        ring = 0.01 * np.sin(2 * np.pi * 1e6 * t)
        records.write_raw(Path(folder) / f"startup_{case}.raw", {
            "time": t,
            "v(xdut.a)": 2.0 + ab + 0.06 * decay + ring, "v(xdut.b)": 2.0 - ring,
            "v(xdut.m)": 2.0 + mn - 0.06 * decay + ring, "v(xdut.n)": 2.0 - ring,
        })


def test_startup_residuals_ramp_first(tmp_path):
    startup_records(tmp_path)
    result = mc.startup_residuals(tmp_path)
    assert [name for name, _ in result] == ["residual_ab_mv", "residual_mn_mv"] * 2
    # 60 mV decaying at 20 us leaves about 0.003 mV over the last 20 us
    assert [value for _, value in result] == pytest.approx([0.5, -1.0, -0.2, 0.3], abs=0.01)


def test_startup_residuals_without_a_case_fail(tmp_path):
    startup_records(tmp_path)
    (tmp_path / "startup_en.raw").unlink()
    with pytest.raises(MeasureError):
        mc.startup_residuals(tmp_path)


def noservo_record(root, present, started):
    folder = root / "osc_noservo" / "spec" / "osc_noservo"
    for k in range(1, started + 1):
        (folder / f"tt_sample_{k}").mkdir(parents=True)
        text = "open loop code 16: f180 1.01 MHz\n"
        if k in present:
            text += (f"code = 14\nphase_err_deg = {0.1 * k}\namp_match_db = 0.01\noff_ab_mv = -2\n"
                     "off_mn_mv = 3\nthd_i_pct = 0.5\nthd_q_pct = 0.25\n")
        else:
            text += "error: noservo: record holds fewer than two whole cycles\n"
        (folder / f"tt_sample_{k}" / "command.log").write_text(text)


def noservo_section(lines):
    start = lines.index("ring without servos (osc_noservo)")
    return lines[start + 1:lines.index("start-up under mismatch (startup)")]


def test_noservo_report_lists_every_sample(tmp_path):
    noservo_record(tmp_path, [1, 2], 2)
    lines, errors = mc.report(tmp_path)
    assert noservo_section(lines) == [
        "  sample 1: phase error +0.1000 deg, amplitude match +0.0100 dB, a-b -2.00 mV, m-n +3.00 mV, THD 0.500 / 0.250 %",
        "  sample 2: phase error +0.2000 deg, amplitude match +0.0100 dB, a-b -2.00 mV, m-n +3.00 mV, THD 0.500 / 0.250 %",
        "  phase error of the samples with a value: mean 0.15 deg, sigma 0.0707 deg, 0.1 to 0.2, 2 samples"]
    assert "ring without servos (osc_noservo)" not in errors


@pytest.mark.parametrize("present", [[1, 3], [2, 3], [1, 2]])
def test_noservo_report_marks_a_failed_sample(tmp_path, present):
    noservo_record(tmp_path, present, 3)
    lines, errors = mc.report(tmp_path)
    missing = ({1, 2, 3} - set(present)).pop()
    section = noservo_section(lines)
    assert sum(line.startswith(f"  error: sample {missing} gave no value") for line in section) == 1
    assert len(section) == 4
    assert "ring without servos (osc_noservo)" in errors


def test_noservo_report_without_sample_folders_fails(tmp_path):
    noservo_record(tmp_path, [1], 0)
    lines, errors = mc.report(tmp_path)
    assert "ring without servos (osc_noservo)" in errors
    assert any("holds no tt samples" in line for line in noservo_section(lines))
