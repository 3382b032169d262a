import numpy as np
import pytest

import records
from tabby_quad import model, post
from tabby_quad.measure import MeasureError

TAU0 = 1 / (2 * np.pi * 1e6)
BAND = np.linspace(0.5e6, 1.7e6, 241)


def allpass(f, tau, delay):
    s = 2j * np.pi * f
    return (1 - s * tau) / (1 + s * tau) * np.exp(-s * delay)


def stage(tau=TAU0, theta=0.0, delay=0.0, gain_db=0.0):
    return model.Stage(tau, theta, delay, BAND, np.full(BAND.size, gain_db))


# FITS

def test_allpass_fit_recovers_tau_and_delay():
    f = np.linspace(0.6e6, 1.6e6, 121)
    tau, delay = model.fit_allpass(f, 0.2 * allpass(f, 160e-9, 3e-9))
    assert tau == pytest.approx(160e-9, rel=1e-6)
    assert delay == pytest.approx(3e-9, rel=1e-4)


def test_allpass_fit_rejects_a_low_pass():
    f = np.linspace(0.6e6, 1.6e6, 121)
    with pytest.raises(MeasureError):
        model.fit_allpass(f, 1 / (1 + 2j * np.pi * f * 160e-9))


def test_excess_fit_recovers_flat_phase_and_delay():
    f = np.linspace(0.6e6, 1.6e6, 121)
    theta, delay = model.fit_excess(f, -5.5 * np.exp(1j * (0.03 - 2 * np.pi * f * 6e-9)))
    assert theta == pytest.approx(0.03 + np.pi, rel=1e-6) or theta == pytest.approx(0.03 - np.pi, rel=1e-6)
    assert delay == pytest.approx(6e-9, rel=1e-6)


def test_excess_fit_rejects_a_pole_in_the_band():
    f = np.linspace(0.5e6, 1.7e6, 121)
    with pytest.raises(MeasureError, match="flat phase"):
        model.fit_excess(f, 5.5 / (1 + 2j * np.pi * f / 1.2e6))


@pytest.mark.parametrize("lead", [3.4e3, -9.3e3])
def test_excess_fit_with_a_lead_in_one_over_f(lead):
    # the gain stage of the second ring at n = 2, its band 0.125 to 0.425 MHz
    f = np.linspace(0.125e6, 0.425e6, 241)
    theta, delay, found = model.fit_excess_lead(f, 5.5 * np.exp(1j * (-0.07 - 2 * np.pi * f * 7e-9 + lead / f)))
    assert (theta, delay, found) == (pytest.approx(-0.07, abs=1e-9), pytest.approx(7e-9, rel=1e-6),
                                     pytest.approx(lead, rel=1e-6))
    stage = model.Stage(TAU0, theta, delay, f, np.zeros(f.size), found)
    assert stage.phase(0.25e6) == pytest.approx(
        -2 * np.arctan(2 * np.pi * 0.25e6 * TAU0) - 0.07 - 2 * np.pi * 0.25e6 * 7e-9 + lead / 0.25e6)


def test_excess_fit_with_a_lead_rejects_a_resonance_in_the_band():
    f = np.linspace(0.125e6, 0.425e6, 121)
    x = f / 0.3e6
    with pytest.raises(MeasureError, match="lead in 1/f"):
        model.fit_excess_lead(f, 5.5 / (1 + 0.5j * x - x * x))


def test_fitted_stages_from_the_ol_records(tmp_path):
    records.ol_stage_runs(tmp_path, 150e-9, 155e-9, attenuation=0.2, gains=(5.0, 5.5), delay=6e-9, theta=-0.02)
    stages, attenuation = model.fit_stages(tmp_path)
    assert [s.tau for s in stages] == pytest.approx([150e-9, 155e-9], rel=1e-6)
    assert [s.delay for s in stages] == pytest.approx([6e-9, 6e-9], rel=1e-4)
    assert [s.theta for s in stages] == pytest.approx([-0.02, -0.02], abs=1e-6)
    assert attenuation == pytest.approx(0.2, rel=1e-6)
    assert stages[1].gain(1e6) - stages[0].gain(1e6) == pytest.approx(20 * np.log10(5.5 / 5.0), abs=1e-6)
    # the model's ring and the ol bench's own f180 agree, and so do the phase errors
    freq, phase1, phase2, _, _ = post.f180(*post.stage_responses(tmp_path))
    ring_freq, phase_err, _ = model.quadrature(stages)
    assert ring_freq == pytest.approx(freq, rel=1e-4)
    assert phase_err == pytest.approx(0.5 * (phase2 - phase1), abs=2e-3)


def test_fitted_stages_need_both_all_pass_outputs(tmp_path):
    records.ol_runs(tmp_path)
    with pytest.raises(MeasureError, match="g1"):
        model.fit_stages(tmp_path)


# RING

def test_ring_frequency_of_ideal_stages():
    assert model.ring_frequency([stage(), stage()]) == pytest.approx(1e6, rel=1e-6)
    assert model.ring_frequency([stage(), stage()], scale=2.0) == pytest.approx(0.5e6, rel=1e-6)
    assert model.ring_frequency([stage(delay=5e-9), stage()]) < 1e6
    assert model.ring_frequency([stage(theta=0.01), stage()]) > 1e6


@pytest.mark.parametrize("epsilon", [0.01, -0.01])
def test_phase_error_is_half_the_stage_difference(epsilon):
    # tau1 = tau0 (1 - e), tau2 = tau0 (1 + e): phase1 = -90 + e rad, phase2 = -90 - e rad
    stages = [stage(tau=TAU0 * (1 - epsilon)), stage(tau=TAU0 * (1 + epsilon))]
    freq, phase_err, amp_match = model.quadrature(stages)
    assert freq == pytest.approx(1e6, rel=1e-3)
    assert phase_err == pytest.approx(-np.degrees(epsilon), rel=1e-3)
    assert amp_match == 0.0


def test_amplitude_match_is_half_the_gain_difference_in_both_orders():
    assert model.quadrature([stage(gain_db=15.0), stage(gain_db=15.2)])[2] == pytest.approx(0.1)
    assert model.quadrature([stage(gain_db=15.2), stage(gain_db=15.0)])[2] == pytest.approx(-0.1)


def test_amplitude_factor():
    # 100 mVpp through 1:5 over 2 x 25.85 mV: x = 0.1934, y = x / sqrt 2, 1 / (1 - y^2 / 4)
    assert model.amplitude_factor(0.1, 0.2, 0.02585) == pytest.approx(1.00470, abs=2e-5)
    assert model.amplitude_factor(0.05, 0.2, 0.02585) < model.amplitude_factor(0.1, 0.2, 0.02585)
    assert model.amplitude_factor(0.1, 0.2, 0.0200) > model.amplitude_factor(0.1, 0.2, 0.0300)


def test_sweep_follows_the_currents():
    currents = (58 + np.arange(32)) * 0.2e-6
    frequencies = model.sweep([stage(), stage()], currents, 1.0)
    assert frequencies[16] == pytest.approx(1e6, rel=1e-6)
    assert frequencies[0] == pytest.approx(1e6 * 58 / 74, rel=1e-6)
    assert frequencies[31] == pytest.approx(1e6 * 89 / 74, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_pick_takes_the_nearest_code_and_the_largest_step(order):
    frequencies = np.array([0.97e6, 0.985e6, 1.004e6, 1.012e6, 1.02e6])[::order]
    code, residual, step = model.pick(frequencies)
    assert frequencies[code] == 1.004e6 and residual == pytest.approx(0.4)
    assert step == pytest.approx(100 * 0.019 / 1.004)


# RECORDS

def idac_log(path, skip=None):
    lines = [f"if{k}_code{c}_ua = {14.0 * (58 + c) / 74 + 0.01 * k}"
             for c in range(32) for k in (1, 2) if (c, k) != skip]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_idac_currents_are_the_mean_of_both_outputs(tmp_path):
    currents = model.idac_currents(idac_log(tmp_path / "idac.log"))
    assert currents.size == 32
    assert currents[16] == pytest.approx(14.015e-6, rel=1e-9)
    assert currents[0] == pytest.approx((14.0 * 58 / 74 + 0.015) * 1e-6, rel=1e-9)


def test_idac_currents_need_every_code(tmp_path):
    with pytest.raises(MeasureError, match="if2_code7_ua"):
        model.idac_currents(idac_log(tmp_path / "idac.log", skip=(7, 2)))


@pytest.mark.parametrize("sign", [1, -1])
def test_statistics_take_the_worse_side(sign):
    values = sign * np.array([0.1, 0.2, 0.3, 0.4, 1.5])
    result = model.statistics(values, 1.0)
    sigma = np.std(values, ddof=1)
    assert result["mean"] == pytest.approx(sign * 0.5)
    assert result["mean_plus_3sigma"] == pytest.approx(0.5 + 3 * sigma)
    assert result["share_within"] == pytest.approx(0.8)


def test_trim_share():
    frequencies = 1e6 * (58 + np.arange(32)) / 72
    assert model.trim_share(frequencies, 0.0, 1.0) == 1.0
    assert model.trim_share(frequencies * 1.5, 0.0, 1.0) == 0.0
    # code 31 lands on target, so only parts less than 1 % slow trim: P(z > -0.5) = 0.69
    share = model.trim_share(frequencies * 72 / 89, 0.02, 1.0)
    assert 0.64 < share < 0.74


def test_row_limit_reads_the_specification():
    assert model.row_limit("phase_err_mc") == 1.0
    assert model.row_limit("amp_match_mc") == 0.2
    with pytest.raises(MeasureError, match="nokit_row"):
        model.row_limit("nokit_row")


def test_draws_keep_the_covariance():
    generator = np.random.default_rng(3)
    deviations = generator.normal(0.0, [0.01, 0.02], (400, 2))
    draws = model.draw(deviations, count=20000, seed=5)
    assert np.std(draws, axis=0) == pytest.approx(np.std(deviations, axis=0, ddof=1), rel=0.03)
    assert np.array_equal(draws, model.draw(deviations, count=20000, seed=5))


def test_mismatch_records_must_be_there(tmp_path):
    with pytest.raises(MeasureError, match="fewer than two"):
        model.sample_folders(tmp_path, "ol")


def sample_logs(spec, bench, name, values):
    for index, value in enumerate(values, start=1):
        folder = spec / bench / f"tt_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"{name} = {value}\n")


def test_block_sigmas_from_the_samples(tmp_path):
    sample_logs(tmp_path, "apf_ac", "f90_mhz", [1.0, 1.02, 0.98, 1.01])
    sample_logs(tmp_path, "gain_ac", "phase_full_deg", [-3.0, -3.2, -2.8, -3.1])
    assert model.log_sigma(tmp_path, "apf_ac", "f90_mhz") == pytest.approx(
        np.std(np.log([1.0, 1.02, 0.98, 1.01]), ddof=1))
    assert model.phase_sigma(tmp_path, "gain_ac", "phase_full_deg") == pytest.approx(
        np.radians(np.std([-3.0, -3.2, -2.8, -3.1], ddof=1)))


def test_block_sigma_rejects_a_figure_that_is_not_positive(tmp_path):
    sample_logs(tmp_path, "apf_ac", "f90_mhz", [1.0, -1.0])
    with pytest.raises(MeasureError, match="not positive"):
        model.log_sigma(tmp_path, "apf_ac", "f90_mhz")


def test_block_sigma_needs_the_figure(tmp_path):
    sample_logs(tmp_path, "gain_ac", "gain_full", [5.0, 5.1])
    with pytest.raises(MeasureError, match="phase_full_deg"):
        model.phase_sigma(tmp_path, "gain_ac", "phase_full_deg")


@pytest.mark.parametrize("k, sign", [(0, 1), (1, -1)])
def test_sensitivity_to_one_stage_tau(k, sign):
    # tau of one stage up by 1 %: the two stages differ by 0.01 rad, half of it is the error
    deviation = [0.0] * 6
    deviation[3 * k] = 0.01
    change = model.sensitivity([stage(), stage()], 1.0, deviation)
    assert change == pytest.approx(sign * np.degrees(0.005), rel=0.01)


# MECHANISMS OF THE ALL-PASS STAGE

APF_CELLS = """.subckt tq_gain vdd vss inp inn
Xc1 inp inn cap_cmim w=10u l=10u
.ends tq_gain
.subckt tq_apf vdd vss inp inn if ib outp outn
Xq1a e ap if vss npn13G2 nx=1 selft=0
Xq1b e ap if vss npn13G2 nx=1 selft=0
Xq2a d an if vss npn13G2 nx=1 selft=0
Xq2b d an if vss npn13G2 nx=1 selft=0
Xq11 c11 ap lp vss npn13G2 nx=1 selft=0
Xc1 d e cap_cmim w=57.7u l=57.7u
Xc2 e d cap_cmim w=57.7u l=57.7u
.ends tq_apf
"""


@pytest.mark.parametrize("scale", [1.0, 2.0, -1.0])
def test_response_of_a_linear_tau(scale):
    # ln tau moves by k x: doubling the step doubles the shift, so the slope is exactly k
    k = -0.5 * scale
    a, b = model.response(-0.02, k * -0.02, 0.04, k * 0.04)
    assert a == pytest.approx(k, rel=1e-9)
    assert b == pytest.approx(0.0, abs=1e-9)


def test_response_of_a_quadratic_tau():
    a, b = model.response(-0.05, 0.3 * -0.05 + 2.0 * 0.05 ** 2, 0.05, 0.3 * 0.05 + 2.0 * 0.05 ** 2)
    assert (a, b) == (pytest.approx(0.3), pytest.approx(2.0))
    # x normal: var(a x + b x^2) = a^2 s^2 + 2 b^2 s^4
    assert model.response_sigma(a, b, 0.1) == pytest.approx(np.sqrt(0.03 ** 2 + 2 * 0.02 ** 2))
    draws = np.random.default_rng(2).normal(0.0, 0.1, 200000)
    assert model.response_sigma(a, b, 0.1) == pytest.approx(np.std(a * draws + b * draws ** 2), rel=0.01)


def test_response_needs_a_step_either_side():
    with pytest.raises(MeasureError, match="straddle"):
        model.response(0.01, 0.001, 0.02, 0.002)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_share_in_both_orders(order):
    names = ["cap", "split", "if"][::order]
    shares = dict(zip(names, [0.001, 0.05, 0.03][::order]))
    assert model.largest_share(shares) == "split"
    with pytest.raises(MeasureError):
        model.largest_share({})


def test_mechanism_tau_sigma_adds_independent_elements():
    entries = [(0.5, 0.0, 0.0002), (0.5, 0.0, 0.0002)]
    assert model.mechanism_tau_sigma(entries) == pytest.approx(0.5 * 0.0002 * np.sqrt(2))
    assert model.mechanism_tau_sigma([(-1.0, 0.0, None)], 0.003) == pytest.approx(0.003)
    with pytest.raises(MeasureError, match="no sigma"):
        model.mechanism_tau_sigma([(-1.0, 0.0, None)])


def test_capacitors_and_split_units_of_the_stage():
    assert model.capacitors(APF_CELLS) == [("Xc1", pytest.approx(3329.29)), ("Xc2", pytest.approx(3329.29))]
    assert model.split_units(APF_CELLS) == 2
    assert model.si_value("1.5meg") == 1.5e6 and model.si_value("57.7u") == pytest.approx(57.7e-6)


def test_perturbations_touch_one_element_of_the_stage():
    text = model.perturb_capacitor(APF_CELLS, "Xc1", 1.02)
    assert "Xc1 d e cap_cmim w=5.8854e-05 l=57.7u" in text
    assert "Xc2 e d cap_cmim w=57.7u l=57.7u" in text
    assert "Xc1 inp inn cap_cmim w=10u l=10u" in text  # tq_gain's own capacitor stays
    text = model.perturb_split(APF_CELLS, 0.95)
    assert text.count("nx=0.95") == 2 and "Xq2a d an if vss npn13G2 nx=1 " in text
    assert "Xq11 c11 ap lp vss npn13G2 nx=1 " in text
    deck = model.perturb_tail("bif vdd nif i=13.2u*(temper+273.15)/300.15\n", 1.02)
    assert deck.startswith("bif vdd nif i=1.02*13.2u")


def test_perturbations_fail_on_a_missing_element():
    with pytest.raises(MeasureError, match="Xc3"):
        model.perturb_capacitor(APF_CELLS, "Xc3", 1.02)
    with pytest.raises(MeasureError, match="tq_apf"):
        model.capacitors(APF_CELLS.replace("tq_apf", "tq_other"))
    with pytest.raises(MeasureError, match="units a side"):
        model.split_units(APF_CELLS.replace("Xq2b", "Xq9b"))
    with pytest.raises(MeasureError, match="bif"):
        model.perturb_tail("vif tail tailm 0\n", 1.02)
    with pytest.raises(MeasureError, match="not a number"):
        model.capacitors(APF_CELLS.replace("w=57.7u", "w=wide", 1))


def test_sample_slope_of_the_bench_tail(tmp_path):
    currents = np.array([13.2, 13.25, 13.18, 13.3, 13.1])
    sample_logs(tmp_path, "apf_ac", "if_ua", currents)
    for index, current in enumerate(currents, start=1):
        with open(tmp_path / "apf_ac" / f"tt_sample_{index}" / "run.log", "a") as log:
            log.write(f"f90_mhz = {1.1 * current / 13.2}\n")
    assert model.sample_slope(tmp_path, "apf_ac", "f90_mhz", "if_ua") == pytest.approx(1.0, rel=1e-6)


def test_sample_slope_needs_both_figures(tmp_path):
    sample_logs(tmp_path, "apf_ac", "if_ua", [13.2, 13.3])
    with pytest.raises(MeasureError, match="f90_mhz"):
        model.sample_slope(tmp_path, "apf_ac", "f90_mhz", "if_ua")


# I_F SPREAD

def idac_samples(spec, outputs, references):
    for index, (output, reference) in enumerate(zip(outputs, references), start=1):
        folder = spec / "idac" / f"tt_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"if1_code16_ua = {output}\nipf_ua = {reference}\n")


def test_mirror_gain_leaves_out_the_reference(tmp_path):
    # the outputs follow the bench's reference exactly, so the mirror's own gain does not spread
    references = np.array([5.0, 5.05, 4.97, 5.02])
    idac_samples(tmp_path, 2.96 * references, references)
    assert model.mirror_gain_spread(tmp_path) == pytest.approx(0.0, abs=1e-12)


def test_mirror_gain_spread_is_relative(tmp_path):
    gains = np.array([2.96, 2.99, 2.93, 2.98])
    idac_samples(tmp_path, 2 * 5.0 * gains, [10.0] * 4)
    assert model.mirror_gain_spread(tmp_path) == pytest.approx(np.std(gains, ddof=1) / np.mean(gains))


@pytest.mark.parametrize("reference", ["", "ipf_ua = garbled\n", "ipf_ua = 0\n"])
def test_mirror_gain_needs_a_reference(tmp_path, reference):
    for index in (1, 2):
        folder = tmp_path / "idac" / f"tt_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"if1_code16_ua = 14.8\n{reference}")
    with pytest.raises(MeasureError, match="ipf_ua"):
        model.mirror_gain_spread(tmp_path)


def test_mechanism_shares_close_on_a_tail_only_stage(tmp_path):
    # every apf_ac sample's f90 follows its tail current, so the tail's share is the stage's
    currents = np.array([13.2, 13.25, 13.18, 13.3, 13.1])
    sample_logs(tmp_path, "apf_ac", "if_ua", currents)
    for index, current in enumerate(currents, start=1):
        with open(tmp_path / "apf_ac" / f"tt_sample_{index}" / "run.log", "a") as log:
            log.write(f"f90_mhz = {1.1 * current / 13.2}\n")
    ratios = [0.1, -0.1, 0.05, 0.0, -0.05]
    sample_logs(tmp_path, "idac", "ratio_code16_pct", ratios)
    stages = [stage(), stage()]
    tau = model.log_sigma(tmp_path, "apf_ac", "f90_mhz")
    sigma_apf = np.sqrt(2) * abs(model.sensitivity(stages, 1.0, [tau, 0, 0, 0, 0, 0]))
    mechanisms = {"cap": [(0.5, 0.0, 1.7e-4), (0.5, 0.0, 1.7e-4)], "split": [(0.01, 0.5, 0.07)],
                  "if": [(-1.0, 0.0, None)]}
    figures, largest = model.mechanism_shares(tmp_path, stages, 1.0, mechanisms, sigma_apf)
    assert figures["pe_sigma_apf_if_bench_deg"] == pytest.approx(sigma_apf, rel=1e-3)
    # one stage's tau up by s moves the phase error by s / 2 rad, and two stages add in squares
    product = np.std(np.log1p(np.array(ratios) / 100), ddof=1) / np.sqrt(2)
    assert figures["pe_sigma_apf_if_deg"] == pytest.approx(np.sqrt(2) * np.degrees(product / 2), rel=0.01)
    split = np.sqrt((0.01 * 0.07) ** 2 + 2 * (0.5 * 0.07 ** 2) ** 2)
    assert figures["pe_sigma_apf_split_deg"] == pytest.approx(np.sqrt(2) * np.degrees(split / 2), rel=0.01)
    assert figures["pe_sigma_apf_closure"] > 1.0
    assert figures["apf_if_slope_samples"] == pytest.approx(-1.0, rel=1e-6)
    assert figures["pe_sigma_apf_own_deg"] == pytest.approx(0.0, abs=1e-9)
    assert largest == "split"


@pytest.mark.parametrize("slope", [-1.0, -2.0])
def test_untailed_sigma_takes_out_the_tail(tmp_path, slope):
    # tau follows I_F with this slope plus a part of its own, which is what is left
    currents = np.array([13.2, 13.25, 13.18, 13.3, 13.1])
    own = np.array([0.001, -0.002, 0.0, 0.0015, -0.0005])
    sample_logs(tmp_path, "apf_ac", "if_ua", currents)
    for index, (current, part) in enumerate(zip(currents, own), start=1):
        with open(tmp_path / "apf_ac" / f"tt_sample_{index}" / "run.log", "a") as log:
            log.write(f"f90_mhz = {np.exp(-(slope * np.log(current) + part))}\n")
    assert model.untailed_sigma(tmp_path, slope) == pytest.approx(np.std(own, ddof=1), rel=1e-4)
    assert model.untailed_sigma(tmp_path, 2 * slope) > 2 * np.std(own, ddof=1)
