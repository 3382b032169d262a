"""Known sine records for the sine-fit tests.

Each case gives the signal that a test synthesises and the answer the fit
must return. Time steps are uneven, as in a transient, from a fixed seed.
"""

import numpy as np

FREQ_HZ = 1.0e6
CYCLES = 60

CASES = {
    # I leads Q by 90.3 degrees: phase error +0.3
    "lead_0p3": dict(amp_i=0.050, amp_q=0.050, lead_deg=90.3, h3_i=0.0, h3_q=0.0),
    # I leads Q by 89.7 degrees: phase error -0.3
    "lag_0p3": dict(amp_i=0.050, amp_q=0.050, lead_deg=89.7, h3_i=0.0, h3_q=0.0),
    # 1 % third harmonic on I only
    "third_1pct": dict(amp_i=0.050, amp_q=0.050, lead_deg=90.0, h3_i=0.01, h3_q=0.0),
    # Q at half the amplitude of I
    "q_half": dict(amp_i=0.050, amp_q=0.025, lead_deg=90.0, h3_i=0.0, h3_q=0.0),
    # I at half the amplitude of Q
    "i_half": dict(amp_i=0.025, amp_q=0.050, lead_deg=90.0, h3_i=0.0, h3_q=0.0),
}


def record(case, cycles=CYCLES, freq_hz=FREQ_HZ, seed=7, offset=0.002, start_phase_deg=33.0):
    parameters = CASES[case]
    rng = np.random.default_rng(seed)
    period = 1.0 / freq_hz
    steps = rng.uniform(0.2, 1.0, size=int(cycles * 300)) * 5e-9
    t = np.concatenate([[0.0], np.cumsum(steps)])
    t = t[t <= cycles * period]
    w = 2 * np.pi * freq_hz
    phase_i = np.radians(start_phase_deg)
    phase_q = phase_i - np.radians(parameters["lead_deg"])
    vi = offset + parameters["amp_i"] * (np.cos(w * t + phase_i)
                                         + parameters["h3_i"] * np.cos(3 * (w * t + phase_i)))
    vq = -offset + parameters["amp_q"] * (np.cos(w * t + phase_q)
                                          + parameters["h3_q"] * np.cos(3 * (w * t + phase_q)))
    return t, vi, vq
