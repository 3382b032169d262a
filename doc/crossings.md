# Crossings

Each block's shortest bench, and the whole ring's osc bench, was run once outside CI at the two supply crossings that the specification's ranges allow: slow transistors and passives at -40 C with a 3.6 V supply, and fast ones at 105 C with 3.0 V. The runs were `signoff sim signoff/tabby_quad.toml BENCH --corner slow_cold --at vdd=3.6` and `--corner fast_hot --at vdd=3.0`, on the schematic with estimated wire loads, on 2026-12-23. Passives at one extreme with transistors at the other have not been run yet, so that case stays on the pending list.

Every block kept working, and no row that these benches feed was missed.

| bench | figure | slow, -40 C, 3.6 V | fast, 105 C, 3.0 V |
|---|---|---|---|
| osc | frequency at code 16 | 0.860 MHz | 1.247 MHz |
| osc | phase error | 0.0002 deg | 0.0005 deg |
| osc | amplitude, I and Q | 99.4 mVpp | 99.9 mVpp |
| osc | THD, I / Q | 0.28 / 0.29 % | 0.12 / 0.12 % |
| osc | supply current | 182.7 uA | 300.9 uA |
| osc | largest npn13G2 V_CE | 1.09 V | 0.75 V |
| bias | start-up / decay ratio | 5.5 us / 0 | 5.4 us / 0 |
| bias | ipf, izr | 3.52 uA, 1.83 uA | 6.99 uA, 2.22 uA |
| idac | code 0 / 31 / largest step | -21.38 / +21.38 / 1.379 % | -21.38 / +21.38 / 1.379 % |
| apf_ac | f90, phase at 1 MHz | 0.904 MHz, -95.8 deg | 1.079 MHz, -85.6 deg |
| apf_ac | THD at 100 mVpp in, smallest V_CE | 0.40 %, 0.50 V | 0.21 %, 0.40 V |
| servo | decay ratio, residual, unity gain | 0.009, 0.18 mV, 17.4 kHz | 0.025, 0.22 mV, 26.4 kHz |
| gain_ac | gain at full / lowest I_G, V_L | 6.10 / 2.91, 0.477 V | 5.83 / 2.92, 0.487 V |
| agc_det | balance amplitude, ig full / lowest | 101.2 mVpp, 1.63 / 0.71 uA | 99.6 mVpp, 3.04 / 1.45 uA |
| buf_ac | gain, THD, smallest V_CE | 0.997, 0.018 %, 0.83 V | 0.998, 0.011 %, 0.60 V |

The gain_ac bench failed at first in this run, because its two tq_gain instances still had the old port list after adjp/adjn were added; it was mended and rerun. The smallest V_CE seen, 0.40 V, is on the all-pass stage's Q3 at the fast crossing, inside the 0.35 V floor of the plan.
