# Crossings

The locked corners pair each transistor extreme with the passives, supply and temperature that push the same way. slow_cold is ss MOS with wcs rppd, cap_cmim and npn13G2 at 3.0 V and -40 C, and fast_hot is ff with bcs at 3.6 V and 105 C. The specification's ranges allow the other pairings too, so we run each block's shortest bench, the closed-loop osc bench and the start-up bench at these crossings, outside CI:

| case | MOS | rppd, cap_cmim, npn13G2 | temperature | supply | configuration |
|---|---|---|---|---|---|
| slow_cold at 3.6 V | ss | wcs | -40 C | 3.6 V | signoff/tabby_quad.toml, `--at vdd=3.6` |
| fast_hot at 3.0 V | ff | bcs | 105 C | 3.0 V | signoff/tabby_quad.toml, `--at vdd=3.0` |
| ss_bcs_{cold,hot}_{3v0,3v6} | ss | bcs | -40 and 105 C | 3.0 and 3.6 V | sweeps/crossings.toml |
| ff_wcs_{cold,hot}_{3v0,3v6} | ff | wcs | -40 and 105 C | 3.0 and 3.6 V | sweeps/crossings.toml |

sweeps/crossings.toml holds the eight passive crossings as its own corners, with the library, the drawn core and the benches of signoff/tabby_quad.toml. It includes nothing locked. Its rows are copies of those rows of tabby_quad that these benches feed, with the same limits, so that each run prints its verdicts. `make crossings` runs every case, start-up included, at all ten.

## Amplitude loop, start-up and closed loop on the current circuit

The circuit of commit 729a897 (matched output buffers, detector arrays, ig current into a 1:4 mirror and the 0.4 MHz loop filter pole) was run at all ten crossings with the benches that the amplitude loop changes move:

- `signoff sim sweeps/crossings.toml startup agc osc --corner ff_wcs_hot_3v0,ff_wcs_hot_3v6,fast_hot_3v0,ff_wcs_cold_3v0,ff_wcs_cold_3v6,ss_bcs_hot_3v0,ss_bcs_hot_3v6,ss_bcs_cold_3v0,ss_bcs_cold_3v6,slow_cold_3v6 -j 4 --out build/crossings/loop` (commit 729a897, 2026-12-24, 74 minutes on cores shared with other runs)
- `signoff sim sweeps/crossings.toml agc --corner ff_wcs_hot_3v0,ff_wcs_hot_3v6 -j 2 --out build/crossings/agc_hot` (commit 8f9c304, whose circuit is the same, with the decay-ratio fix below)

`make crossings` runs these benches and the block benches in one call. The block benches and the trim search were not rerun on this circuit, so their figures below are those of commit 3126016. sweeps/crossings.toml now holds the two supply crossings of the locked corners (slow_cold_3v6 and fast_hot_3v0) as corners of its own, so every crossing runs from one configuration whose rows hold there, and the supply current is a plain figure.

| crossing | seed code | amplitude I / Q | THD I / Q | phase error | supply current | largest V_CE | start-up, ramp / en | agc decay, up / down |
|---|---|---|---|---|---|---|---|---|
| ff wcs 105 C 3.0 V | 29 | 97.0 / 97.0 mVpp | 0.10 / 0.09 % | -0.032 deg | 262.9 uA | 0.86 V | 167.9 / 127.7 us (missed) | 0 / 0 |
| ff wcs 105 C 3.6 V | 29 | 97.9 / 98.0 mVpp | 0.11 / 0.10 % | -0.031 deg | 266.1 uA | 0.87 V | 189.1 / 148.9 us (missed) | 0 / 0 |
| fast_hot 3.0 V | 1 | 97.7 / 97.8 mVpp | 0.18 / 0.17 % | -0.030 deg | 320.9 uA | 0.79 V | 33.3 / 25.4 us | 0 / 0 |
| ff wcs -40 C 3.0 V | 29 | 99.4 / 99.4 mVpp | 0.28 / 0.26 % | -0.032 deg | 193.1 uA | 1.28 V | 66.2 / 54.3 us | 0 / 0 |
| ff wcs -40 C 3.6 V | 29 | 97.9 / 98.0 mVpp | 0.29 / 0.27 % | -0.030 deg | 197.1 uA | 1.20 V | 65.2 / 57.8 us | 0 / 0 |
| ss bcs 105 C 3.0 V | 1 | 98.0 / 98.1 mVpp | 0.18 / 0.16 % | -0.030 deg | 318.3 uA | 0.71 V | 32.2 / 22.9 us | 0 / 0 |
| ss bcs 105 C 3.6 V | 1 | 97.3 / 97.4 mVpp | 0.18 / 0.17 % | -0.029 deg | 321.8 uA | 0.71 V | 33.6 / 30.7 us | 0 / 0 |
| ss bcs -40 C 3.0 V | 1 | 98.5 / 98.6 mVpp | 0.34 / 0.32 % | -0.030 deg | 232.4 uA | 1.14 V | 49.7 / 43.4 us | 0 / 0 |
| ss bcs -40 C 3.6 V | 1 | 97.2 / 97.3 mVpp | 0.35 / 0.33 % | -0.028 deg | 236.7 uA | 1.05 V | 46.6 / 42.1 us | 0 / 0 |
| slow_cold 3.6 V | 29 | 98.7 / 98.8 mVpp | 0.28 / 0.26 % | -0.031 deg | 194.6 uA | 1.09 V | 64.5 / 59.0 us | 0 / 0 |

The amplitude loop row agc_stability is met at every crossing, both steps, and so are amplitude, THD, quadrature and the largest V_CE. The start-up row is missed at ff MOS with wcs passives at 105 C, at both supplies.

- **agc decay at ff, wcs, 105 C.** The first run printed 26.3 and 91.1 for the upward step there. The envelope in those records rises by 7 % at the step and falls back without crossing its final value, but the cycle that straddles the step read 0.26 % the other way, and the decay ratio took that lobe as the first excursion. measure.decay_ratio now applies the absolute floor (0.5 % of the amplitude) to the first excursion as to the later ones (commit ba8dd2f, with tests). Read again with that code, the same records give 0 and 0, and so does the second run above.
- **Start-up at ff, wcs, 105 C.** The envelope settles within about 50 us, then wanders by up to 5 % under the bench's seeded noise, and the row waits for the last time it leaves the 5 % band (ramp case at 3.6 V: +2.1 % at 50 us, -4.8 % at 100 us, -3.3 % at 190 us). This crossing has the least loop gain. The 0.4 MHz filter pole and the lower OTA transconductance that brought THD back to 0.22 % (crossover 173 to 125 kHz at tt) gave the noise more room. The loop before that change, with the 37 deg margin, read 39.2 / 37.0 us and 41.3 / 31.8 us at these crossings (commit 3126016, below), but its THD under mismatch reached 1.48 % (doc/failures.md). This stays open in signoff/pending.

The sections below are the full crossing record of commit 3126016, before the buffer, detector and amplitude loop changes.

## Runs

Every figure below is from one of these runs, made on 2026-12-23 with signoff's fixed seed (the start-up noise is trrandom, which repeats with that seed). `make crossings` is P, P3, S1 and S2 in that order, run at commit 3126016, whose circuit is that of 44629cb. The runs marked M are on the mend of the amplitude loop (see the findings): M1 to M6 on commit b987e46 or 99f933f, which have the same circuit, and M7 and M8 on a5ba012.

| run | command | commit |
|---|---|---|
| P | `signoff sim sweeps/crossings.toml startup osc bias idac apf_ac servo gain_ac agc_det buf_ac --corner ff_wcs_hot_3v0,ff_wcs_hot_3v6,ff_wcs_cold_3v0,ff_wcs_cold_3v6,ss_bcs_hot_3v0,ss_bcs_hot_3v6,ss_bcs_cold_3v0,ss_bcs_cold_3v6 -j 3 --out build/crossings/passives` | 3126016 |
| P3 | `signoff sim sweeps/crossings.toml trim --corner ss_bcs_cold_3v0,ff_wcs_cold_3v0 -j 3 --out build/crossings/passives_trim` | 3126016 |
| S1 | `signoff sim signoff/tabby_quad.toml startup osc bias idac apf_ac servo gain_ac agc_det buf_ac --corner slow_cold --at vdd=3.6 -j 3 --out build/crossings/slow_cold_3v6` | 3126016 |
| S2 | `signoff sim signoff/tabby_quad.toml startup osc bias idac apf_ac servo gain_ac agc_det buf_ac --corner fast_hot --at vdd=3.0 -j 3 --out build/crossings/fast_hot_3v0` | 3126016 |
| A | `signoff sim sweeps/crossings.toml agc --corner ff_wcs_hot_3v0,ff_wcs_hot_3v6,ss_bcs_hot_3v0,ff_wcs_cold_3v0 -j 2 --out build/crossings/agc` | 3126016 |
| M1 | `signoff sim signoff/tabby_quad.toml agc --corner tt,slow_cold,fast_hot -j 3 --out build/crossings/mend/agc_locked` | b987e46 |
| M2 | `signoff sim sweeps/crossings.toml agc startup --corner ff_wcs_hot_3v0 -j 1 --out build/crossings/mend/ff_wcs_hot_3v0` | b987e46 |
| M3 | `signoff sim signoff/tabby_quad.toml startup osc --corner tt -j 2 --out build/crossings/mend/tt` | b987e46 |
| M4 | `signoff sim signoff/tabby_quad.toml startup --corner slow_cold -j 1 --out build/crossings/mend/slow_cold` | b987e46 |
| M5 | `signoff sim signoff/tabby_quad.toml agc startup --corner slow_cold --at vdd=3.6 -j 1 --out build/crossings/mend/slow_cold_3v6`, then the same at `--corner fast_hot --at vdd=3.0` into build/crossings/mend/fast_hot_3v0 | 99f933f |
| M6 | `signoff sim sweeps/crossings.toml agc startup --corner ff_wcs_hot_3v6,ff_wcs_cold_3v0,ff_wcs_cold_3v6,ss_bcs_hot_3v0,ss_bcs_hot_3v6,ss_bcs_cold_3v0,ss_bcs_cold_3v6 -j 2 --out build/crossings/mend/passives` | 99f933f |
| M7 | `signoff sim signoff/tabby_quad.toml startup osc --corner tt -j 2 --out build/crossings/mend2/tt` and `signoff sim sweeps/crossings.toml startup --corner ff_wcs_hot_3v0 -j 1 --out build/crossings/mend2/ff_wcs_hot_3v0` | a5ba012 |
| M8 | `signoff sim signoff/tabby_quad.toml agc --corner tt,slow_cold,fast_hot -j 1 --out build/crossings/mend2/agc_locked` | a5ba012 |
| X | `signoff sim sweeps/crossings.toml agc --corner ff_wcs_hot_3v0 -j 1`, `signoff sim signoff/tabby_quad.toml agc --corner fast_hot --at vdd=3.0 -j 1` or `signoff sim signoff/tabby_quad.toml startup --corner slow_cold -j 1`, each from a copy of the tree under build/exp with the changes to spice/tq_agc.spice that the findings name, or none | 3126016 and those changes |
| V | a one-off script over the osc records of P, S1 and S2, not part of the project | as its run |
| E | a one-off script over the start-up records of P, S1, S2 and the M runs, not part of the project | as its run |

A, X and the M runs are not part of `make crossings`. Since commit 99f933f, `make crossings` runs the agc bench too and sweeps/crossings.toml carries its row (agc_stability). The osc, startup, agc and trim benches simulate tq_core as extracted (build/extracted/tq_core.annotated.spice from `make extracted`, capacitance only), which the ring benches merge into parallel units at nominal, with every other block as its schematic and estimated wire loads. The block benches simulate their block's schematic. The schematics of tq_apf and tq_idac carry no wire loads since the core was drawn, so apf_ac and idac see no wiring at all. The trim bench always runs at 27 C and 3.3 V, and P3 takes the temperature and supply from the row's own `at`, so the corner names in P3 select only the process and passives. signoff words every verdict as met or missed "on the schematic", because the blocks other than the core have no layout.

V takes the smallest V_CE of every npn13G2 over each osc record (60 to 150 us), with the device list that the osc bench's own V_CE probe builds (tabby_quad.netlist). E takes the envelope of I and of Q as the start-up bench does (tabby_quad.measure.cycle_envelope, averaged over five cycles, final value from the last 20 cycles) and reports, from 100 us to the end of each case, its lowest and highest deviation from the final value, the rms of the single-cycle envelope between 40 and 160 kHz, and the mean of the amplitude loop's filter node.

The locked corners themselves were rerun here only for the mend (M1, M3, M4, M7, M8). Their figures on this circuit are in README.md, from the whole CI run on commit 869f841.

## Supply crossings

Block benches, from S1 and S2. Every row that these benches feed was met.

| bench | figure | ss -40 C 3.6 V (S1) | ff 105 C 3.0 V (S2) |
|---|---|---|---|
| bias | I_PTAT out (ipf) | 3.54 uA | 7.04 uA |
| bias | start-up, ramp / en | 5.9 / 0.75 us | 5.8 / 0.34 us |
| bias | decay ratio | 0 | 0 |
| bias | V_CE min / max | 0.73 / 0.84 V | 0.50 / 0.71 V |
| idac | code 0 / 31 / largest step | -21.09 / +21.09 / 1.361 % | -21.09 / +21.09 / 1.361 % |
| apf_ac | f90 | 0.906 MHz | 1.081 MHz |
| apf_ac | phase at 1 MHz, 100 mVpp | -96.6 deg | -85.9 deg |
| apf_ac | THD, 100 mVpp | 0.40 % | 0.21 % |
| apf_ac | V_CE min / max | 0.50 / 1.07 V | 0.40 / 0.70 V |
| servo | decay ratio | 0 | 0 |
| servo | residual | 0.18 mV | 0.22 mV |
| servo | unity gain, phase margin | 17.9 kHz, 77 deg | 27.3 kHz, 75 deg |
| gain_ac | gain at full / lowest I_G | 6.10 / 2.91 | 5.83 / 2.92 |
| gain_ac | V_L, THD | 0.477 V, 0.30 % | 0.487 V, 0.11 % |
| gain_ac | V_CE min | 0.94 V | 0.57 V |
| agc_det | balance amplitude | 101.2 mVpp | 99.6 mVpp |
| agc_det | ig full / lowest | 1.63 / 0.71 uA | 3.04 / 1.45 uA |
| agc_det | V_CE min | 0.64 V | 0.42 V |
| buf_ac | gain, THD | 0.997, 0.018 % | 0.998, 0.011 % |
| buf_ac | V_CE min | 0.83 V | 0.60 V |

Closed loop, from S1 and S2. Both run at the code that the open-loop seed at 27 C and 3.3 V gives for their process, as every closed-loop bench does. The frequency is taken from 1.00 MHz.

| figure | slow_cold 3.6 V (S1) | fast_hot 3.0 V (S2) |
|---|---|---|
| code | 29 | 0 |
| frequency, code held | 0.9976 MHz (-0.24 %) | 0.9824 MHz (-1.76 %) |
| phase error | -0.031 deg | -0.029 deg |
| amplitude, I / Q | 98.2 / 98.2 mVpp | 98.4 / 98.5 mVpp |
| THD, I / Q | 0.28 / 0.26 % | 0.18 / 0.17 % |
| supply current | 189.0 uA | 309.8 uA |
| largest V_CE | 1.09 V | 0.75 V |
| smallest V_CE (V), block (V) | 0.49, tq_core | 0.44, tq_gain |
| start-up, ramp / en | 57.7 / 52.3 us | 31.7 / 23.5 us |
| amplitude loop decay ratio, 32 pF / 64 pF zero capacitor | not run / 0 (M5) | 0.46 (X) / 0.32 (M5), missed |

Both supply crossings kept oscillating and met every row that osc and startup feed. The agc bench, run after make crossings, misses its row at fast_hot and 3.0 V (see the findings). S2 prints the idd row as missed (309.8 uA against 300 uA) because `--corner` replaces the row's own corner list, which is tt alone, so that line is no miss of the specification. It is also why `make crossings` exits non-zero.

## Passives against transistors

Block benches, from P, with ss MOS and bcs passives:

| bench | figure | -40 C 3.0 V | -40 C 3.6 V | 105 C 3.0 V | 105 C 3.6 V |
|---|---|---|---|---|---|
| bias | I_PTAT out (ipf) | 4.33 uA | 4.34 uA | 7.04 uA | 7.05 uA |
| bias | start-up, ramp / en | 6.5 / 0.70 us | 5.4 / 0.68 us | 6.2 / 0.39 us | 5.5 / 0.55 us |
| bias | decay ratio | 0 | 0 | 0 | 0 |
| bias | V_CE min / max | 0.72 / 0.84 V | 0.72 / 0.84 V | 0.50 / 0.71 V | 0.50 / 0.71 V |
| idac | code 0 / 31 / largest step | -21.09 / +21.09 / 1.361 % | same | same | same |
| apf_ac | f90 | 1.106 MHz | 1.108 MHz | 1.080 MHz | 1.081 MHz |
| apf_ac | phase at 1 MHz, 100 mVpp | -85.1 deg | -85.0 deg | -85.9 deg | -85.8 deg |
| apf_ac | THD, 100 mVpp | 0.48 % | 0.48 % | 0.21 % | 0.21 % |
| apf_ac | V_CE min / max | 0.41 / 1.13 V | 0.41 / 1.04 V | 0.40 / 0.60 V | 0.38 / 0.57 V |
| servo | decay ratio | 0 | 0 | 0 | 0 |
| servo | residual | 0.20 mV | 0.18 mV | 0.24 mV | 0.21 mV |
| servo | unity gain, phase margin | 22.1 kHz, 77 deg | 22.2 kHz, 78 deg | 27.6 kHz, 75 deg | 27.5 kHz, 75 deg |
| gain_ac | gain at full / lowest I_G | 6.07 / 2.88 | 6.15 / 2.92 | 5.84 / 2.83 | 5.89 / 2.86 |
| gain_ac | V_L, THD | 0.464 V, 0.31 % | 0.473 V, 0.31 % | 0.478 V, 0.11 % | 0.484 V, 0.11 % |
| gain_ac | V_CE min | 0.90 V | 0.89 V | 0.47 V | 0.46 V |
| agc_det | balance amplitude | 101.8 mVpp | 100.3 mVpp | 99.6 mVpp | 98.9 mVpp |
| agc_det | ig full / lowest | 1.97 / 0.86 uA | 1.99 / 0.87 uA | 3.07 / 1.40 uA | 3.09 / 1.41 uA |
| agc_det | V_CE min | 0.62 V | 0.62 V | 0.31 V | 0.31 V |
| buf_ac | gain, THD | 0.998, 0.012 % | 0.998, 0.011 % | 0.998, 0.012 % | 0.998, 0.011 % |
| buf_ac | V_CE min | 0.81 V | 0.72 V | 0.50 V | 0.41 V |

Block benches, from P, with ff MOS and wcs passives:

| bench | figure | -40 C 3.0 V | -40 C 3.6 V | 105 C 3.0 V | 105 C 3.6 V |
|---|---|---|---|---|---|
| bias | I_PTAT out (ipf) | 3.54 uA | 3.54 uA | 5.74 uA | 5.74 uA |
| bias | start-up, ramp / en | 6.3 / 0.76 us | 5.4 / 0.74 us | 5.8 / 0.60 us | 5.1 / 0.65 us |
| bias | decay ratio | 0 | 0 | 0 | 0 |
| bias | V_CE min / max | 0.73 / 0.84 V | 0.73 / 0.84 V | 0.52 / 0.70 V | 0.52 / 0.70 V |
| idac | code 0 / 31 / largest step | -21.09 / +21.09 / 1.361 % | same | same | same |
| apf_ac | f90 | 0.905 MHz | 0.906 MHz | 0.885 MHz | 0.886 MHz |
| apf_ac | phase at 1 MHz, 100 mVpp | -96.6 deg | -96.5 deg | -97.3 deg | -97.3 deg |
| apf_ac | THD, 100 mVpp | 0.40 % | 0.40 % | 0.19 % | 0.19 % |
| apf_ac | V_CE min / max | 0.50 / 1.26 V | 0.50 / 1.18 V | 0.50 / 0.76 V | 0.50 / 0.67 V |
| servo | decay ratio | 0 | 0 | 0 | 0 |
| servo | residual | 0.18 mV | 0.17 mV | 0.22 mV | 0.20 mV |
| servo | unity gain, phase margin | 17.6 kHz, 77 deg | 17.7 kHz, 77 deg | 21.6 kHz, 74 deg | 21.5 kHz, 75 deg |
| gain_ac | gain at full / lowest I_G | 6.04 / 2.88 | 6.14 / 2.93 | 5.62 / 2.83 | 5.67 / 2.86 |
| gain_ac | V_L, THD | 0.476 V, 0.30 % | 0.486 V, 0.30 % | 0.490 V, 0.10 % | 0.497 V, 0.10 % |
| gain_ac | V_CE min | 1.05 V | 1.04 V | 0.65 V | 0.64 V |
| agc_det | balance amplitude | 102.2 mVpp | 100.5 mVpp | 101.1 mVpp | 100.1 mVpp |
| agc_det | ig full / lowest | 1.62 / 0.71 uA | 1.65 / 0.72 uA | 2.51 / 1.16 uA | 2.53 / 1.18 uA |
| agc_det | V_CE min | 0.64 V | 0.64 V | 0.43 V | 0.44 V |
| buf_ac | gain, THD | 0.996, 0.019 % | 0.997, 0.018 % | 0.996, 0.018 % | 0.996, 0.018 % |
| buf_ac | V_CE min | 1.02 V | 0.94 V | 0.74 V | 0.65 V |

Closed loop, from P (trim from P3, amplitude loop from A). The osc and startup benches run at the open-loop seed code of their process and passives. P3 finds the trimmed code at 27 C and 3.3 V.

| figure | ss bcs -40 C 3.0 V | ss bcs -40 C 3.6 V | ss bcs 105 C 3.0 V | ss bcs 105 C 3.6 V |
|---|---|---|---|---|
| trimmed code, frequency at 27 C, 3.3 V (P3) | 0, -0.45 % | same | same | same |
| seed code of osc and startup | 0 | 0 | 0 | 0 |
| frequency, code held | 0.9994 MHz (-0.06 %) | 1.0022 MHz (+0.22 %) | 0.9792 MHz (-2.08 %) | 0.9814 MHz (-1.86 %) |
| phase error | -0.030 deg | -0.028 deg | -0.029 deg | -0.028 deg |
| amplitude, I / Q | 98.3 / 98.4 mVpp | 97.0 / 97.1 mVpp | 98.4 / 98.5 mVpp | 97.7 / 97.8 mVpp |
| THD, I / Q | 0.32 / 0.30 % | 0.33 / 0.31 % | 0.18 / 0.17 % | 0.18 / 0.17 % |
| supply current | 225.3 uA | 229.8 uA | 307.1 uA | 310.7 uA |
| largest V_CE | 1.14 V | 1.05 V | 0.71 V | 0.71 V |
| smallest V_CE (V), block (V) | 0.48, tq_core | 0.49, tq_core | 0.347, tq_gain | 0.337, tq_gain |
| start-up, ramp / en | 42.8 / 37.5 us | 41.4 / 36.2 us | 32.6 / 25.1 us | 32.5 / 22.5 us |
| amplitude loop decay ratio, 32 pF (A) / 64 pF (M6) | not run / 0 | not run / 0 | 0 / 0 | not run / 0 |
| start-up with 64 pF (M6), ramp / en | 76.0 / 66.7 us | 73.9 / 64.4 us | 50.1 / 48.4 us | 51.2 / 44.3 us |

| figure | ff wcs -40 C 3.0 V | ff wcs -40 C 3.6 V | ff wcs 105 C 3.0 V | ff wcs 105 C 3.6 V |
|---|---|---|---|---|
| trimmed code, frequency at 27 C, 3.3 V (P3) | 30, +0.40 % | same | same | same |
| seed code of osc and startup | 28 | 28 | 28 | 28 |
| frequency, code held | 0.9865 MHz (-1.35 %) | 0.9895 MHz (-1.05 %) | 0.9666 MHz (-3.34 %) | 0.9689 MHz (-3.11 %) |
| phase error | -0.032 deg | -0.030 deg | -0.031 deg | -0.030 deg |
| amplitude, I / Q | 98.8 / 98.9 mVpp | 97.4 / 97.5 mVpp | 99.5 / 99.5 mVpp | 99.1 / 99.1 mVpp |
| THD, I / Q | 0.28 / 0.27 % | 0.29 / 0.27 % | 0.12 / 0.11 % | 0.13 / 0.12 % |
| supply current | 187.4 uA | 191.6 uA | 253.9 uA | 257.2 uA |
| largest V_CE | 1.28 V | 1.20 V | 0.82 V | 0.83 V |
| smallest V_CE (V), block (V) | 0.49, tq_core | 0.50, tq_core | 0.46, tq_agc | 0.46, tq_agc |
| start-up, ramp / en | 55.9 / 50.1 us | 55.6 / 48.5 us | 39.2 / 37.0 us | 41.3 / 31.8 us |
| amplitude loop decay ratio, 32 pF (A) / 64 pF (M2, M6) | 0.17 / 0 | not run / 0 | 0.33 (missed) / 0.18 | 0 / 0 |
| start-up with 64 pF (M2, M6), ramp / en | 96.9 / 90.7 us | 94.8 / 86.6 us | 68.0 / 66.3 us | 67.4 / 59.5 us |

Every block kept working at all eight crossings, and the ring oscillated at every one. Every row of sweeps/crossings.toml was met in P and P3: amplitude, THD, phase error, the largest V_CE, start-up, the trimmed frequency and the block rows. The one miss is a row that sweeps/crossings.toml did not carry then, the amplitude loop's decay ratio (at most 0.25), which A gives as 0.33 at ff, wcs, 105 C and 3.0 V (see the findings).

The frequency with the seed code held stays inside the +/-5 % of the drift row, but it is not the drift figure, because the seed is not the trimmed code everywhere (see the findings), and the drift bench was not run.

## Findings

### Amplitude loop at ff MOS, wcs passives and 105 C

At commit 35b4790 this crossing missed the start-up row, with 188.2 us from the supply ramp and 126.5 us from the en edge. The five-cycle envelope of I dipped 5.1 % below its final value at 187 us under the bench's seeded noise. On the circuit of make crossings, P gives 39.2 us and 37.0 us there, and 41.3 us and 31.8 us at 3.6 V. The change in between (3 % more I_F, seed code 28 against 31) gives the fixed noise a different ring to act on. It did not calm the wander, which E still finds close to the band:

| crossings (E on P, S1, S2) | envelope after 100 us, ramp / en | 40 to 160 kHz rms | filter node |
|---|---|---|---|
| ff wcs 105 C 3.0 V | -3.7 to +4.2 / -4.2 to +4.7 % | 1.9 / 2.8 % | 0.352 V |
| ff wcs 105 C 3.6 V | -3.8 to +3.8 / -4.9 to +3.9 % | 2.2 / 2.6 % | 0.380 V |
| ss bcs 105 C, both supplies | -2.7 to +3.5 % | 1.5 to 1.9 % | 0.55 to 0.57 V |
| fast_hot 3.0 V | -2.4 to +3.2 % | 1.6 % | 0.48 V |
| ff wcs -40 C, both supplies | -2.3 to +2.6 % | 1.1 to 1.2 % | 0.61 to 0.63 V |
| ss bcs -40 C and slow_cold 3.6 V | -2.5 to +3.6 % | 1.0 to 1.4 % | 0.71 to 0.74 V |

At ff, wcs and 105 C the envelope swings with a period near 11 us (its autocorrelation falls to -0.5 to -0.6 at a lag of 5 to 6 us in the en cases), and its noise between 40 and 160 kHz is about twice that at -40 C. The amplitude loop answers the noise with a weakly damped mode near 90 kHz, so the start-up pass there rests on the noise draw. The filter node sits 0.13 to 0.15 V above the full-I_G clamp (0.224 and 0.229 V in agc_det), because the ring has the least gain to spare at this crossing (gain_ac 5.62 at full I_G against 5.83 to 6.15 elsewhere).

The agc bench shows the mode without noise. After a 0.3 V supply step, the envelope at ff, wcs, 105 C and 3.0 V overshoots by 5.5 mVpp and undershoots by 1.9 mVpp about 4 us later, a decay ratio of 0.33 against the row's 0.25 (A). This is a miss of the locked row agc_stability at a crossing. The same bench gives 0 at 3.6 V (where the step goes down), 0 at ss, bcs, 105 C and 0.17 at ff, wcs, -40 C. To find the cause we changed one thing at a time in tq_agc (X):

| change in tq_agc | decay ratio |
|---|---|
| none (A) | 0.33 |
| steered current 1.3 times (Xmv1, Xmv2 at 13 um) | 0.57 |
| OTA tail halved (Xmot at 4 um) | 0.25 |
| zero capacitor doubled (Xcz at 206 um, 64 pF) | 0.18 |
| smaller steered share at the same full I_G (Xmf1, Xmf2 at 11.52 um, Xmv1, Xmv2 at 6.15 um) | 0.34 |
| rz halved with the doubled zero capacitor (Xrz at 214 um, Xcz at 206 um) | 0.22 |
More steered current makes the ringing worse, and a smaller OTA current or more phase lead makes it better, so the loop's crossover at this crossing sits too high for the lead that the 23 kHz zero gives. A smaller steered share did not help, so the slope of the steering alone is not the cause. We did not measure the loop gain or the phase margin of the amplitude loop, because no bench probes the envelope loop.

The mend is b987e46, which doubles the zero capacitor, 64 pF in place of 32 pF, and moves the zero from 23 to 11 kHz. It adds about 21,000 um2 of cap_cmim to tq_agc. A second step, a5ba012, halved rz to 110 kohm as well, which halves the proportional gain and puts the zero back near 23 kHz. It failed the start-up row and was reverted (346026a). X ran the second step's netlist from a copy, device for device the same as a5ba012. The figures of both steps against those before:

| figure | 32 pF, 220 kohm | 64 pF, 220 kohm (b987e46) | 64 pF, 110 kohm (a5ba012) |
|---|---|---|---|
| agc decay ratio at ff, wcs, 105 C, 3.0 V | 0.33, missed (A) | 0.18 (M2) | 0.22 (X) |
| agc decay ratio at fast_hot, 3.0 V | 0.46, missed (X) | 0.32, missed (M5) | 0.24 (X) |
| agc decay ratio at tt / slow_cold / fast_hot | 0.04 / 0.16 / 0 (README.md) | 0 / 0 / 0 (M1) | 0 / 0 / 0 (M8) |
| agc decay ratio at slow_cold, 3.6 V | not run | 0 (M5) | not run |
| agc decay ratio at the seven other passive crossings | 0.17 at ff, wcs, -40 C, 3.0 V, 0 at the two others run, four not run (A) | 0 at all seven (M6) | not run |
| start-up at tt, ramp / en | 41.2 / 34.9 us (README.md) | 71.5 / 64.5 us (M3) | 50.0 / 48.4 us (M7) |
| start-up at slow_cold, ramp / en | 59.9 / 53.4 us (README.md) | 106.6 / 98.3 us (M4) | 89.8 / 78.6 us (X) |
| start-up at ff, wcs, 105 C, 3.0 V, ramp / en | 39.2 / 37.0 us (P) | 68.0 / 66.3 us (M2) | 150.7 / 149.8 us, missed (M7) |
| start-up at slow_cold, 3.6 V, ramp / en | 57.7 / 52.3 us (S1) | 102.4 / 101.2 us (M5) | not run |
| start-up at fast_hot, 3.0 V, ramp / en | 31.7 / 23.5 us (S2) | 49.2 / 44.1 us (M5) | not run |
| start-up at the seven other passive crossings, ramp / en | 22.5 to 55.9 us (P) | 44.3 to 96.9 us (M6) | not run |
| envelope after 100 us at ff, wcs, 105 C, 3.0 V, ramp / en | -3.7 to +4.2 / -4.2 to +4.7 % (E on P) | -4.7 to +4.1 / -4.7 to +5.3 % (E on M2) | -6.2 to +5.0 / -5.6 to +7.2 % (E on M7) |
| osc at tt, phase error / amplitude I, Q / THD I, Q | -0.030 deg / 97.9 mVpp / 0.22, 0.21 % (README.md) | -0.030 deg / 97.9, 98.0 mVpp / 0.22, 0.21 % (M3) | -0.030 deg / 97.9, 97.9 mVpp / 0.16, 0.14 % (M7) |
| osc at tt, supply current / largest V_CE | 241.0 uA / 0.93 V (README.md) | 241.0 uA / 0.94 V (M3) | 241.0 uA / 0.93 V (M7) |

The doubled capacitor alone met the row at ff, wcs, 105 C and 3.0 V and gave 0 at every other passive crossing and locked corner, but it missed at fast_hot and 3.0 V, which the locked corners do not cover (the agc bench steps the supply up at 3.0 V and down at 3.6 V). Every ringing case here was an upward step, and every downward step gave 0. It also cost start-up time. The filter node reaches its level about as fast as before (90 % at 17.3 us against 16.1 us at ff, wcs, 105 C, 3.0 V, in M2 and P), but the zero capacitor behind rz needs twice the charge from the same OTA current, so the amplitude stays above its band for longer after the first overshoot. Start-up took 17 to 49 us longer everywhere it was run, which left 43 us of the 150 us at slow_cold against 90 us before.

Halving rz as well lowered the gain near the crossover, where the ringing lives, and brought both upward-step cases inside the row, with little margin (0.22 and 0.24). It also gave back start-up time at tt (50.0 us) and slow_cold (89.8 us), and cut the tt THD from 0.22 to 0.16 %, probably because less of the detector's ripple reaches the steering (not checked). But with half the proportional gain the loop holds the amplitude less firmly against the noise, and start-up at ff, wcs, 105 C and 3.0 V took 150.7 us, a miss, with the envelope leaving the band by up to 7.2 % after 100 us. That step was therefore reverted.

Neither step was kept. The doubled capacitor trades one of the two misses for 21,000 um2 of cap_cmim and 17 to 49 us of start-up margin at every corner, and the second step misses start-up. tq_agc therefore stays at 32 pF and 220 kohm, the circuit of every CI row, and both upward-step cases stay listed in signoff/pending (crossings) with the figures of the A and X runs.

Neither step calms the noise wander at the start-up bench. E on M2 finds the same 40 to 160 kHz noise (2.2 / 2.7 %) as before the mend and a span up to -4.7 %. The noise excites the loop's fast part near its crossover, which the zero does not reach, and lowering the gain there makes the wander larger. A mend of both figures needs more phase margin near the crossover without less gain there, for example less delay in the detector and steering path, and the loop needs a probe of its own gain and phase before that is tried. We did not get that far.

### Gain pair below the 0.35 V floor at ss and 105 C

The gain pairs of both stages (xgain1 and xgain2, Q1a to Q2d) still reach 0.337 V V_CE at ss, bcs, 105 C and 3.6 V, and 0.347 V at 3.0 V (V on P), the same as at commit 35b4790. No row covers it, because the specification bounds only the largest V_CE, but it is below the design's own 0.35 V floor. The pair's bases sit one hv PMOS V_GS above the all-pass output, which is about three V_BE below vdd, and its collectors a V_BE and V_L below vdd, so its V_CE is about 3 V_BE - V_GS - V_L less the signal. Slow PMOS (the largest V_GS) at 105 C (the smallest V_BE) is the worst pairing for this margin, and the locked corners never produce it. fast_hot at 3.0 V keeps 0.44 V (V on S2).

No cost shows in the ring's figures there. THD is 0.18 / 0.17 % at both supplies, below the 0.21 % that one all-pass stage alone gives at that corner (apf_ac), and the amplitude is 97.7 to 98.5 mVpp. Going from 3.0 to 3.6 V lowers the pair's V_CE by 10 mV and moves THD by less than 0.01 %. The share of THD that the low V_CE adds was not separated, because gain_ac drives the pair at 0.46 V V_CE, not at the ring's 0.337 V. The cost is margin alone: a further 13 mV less V_CE, from a hotter die or a larger PMOS V_GS under mismatch, would take the pair to 0.32 V, which no run here has shown.

### Trimmed code and seed code

The trimmed frequency is now met at both passive extremes, code 30 at +0.40 % with ff and wcs and code 0 at -0.45 % with ss and bcs (P3), against code 31 at -1.24 % at commit 35b4790. The 3 % larger I_F moved the range, as intended.

With ff and wcs, the open-loop seed that osc, startup and agc use gives code 28, two codes below the trimmed 30. The seed comes from the open-loop f180 at 27 C and 3.3 V (0.8575 MHz at code 16), which puts code 28 on target, but the closed ring runs at 0.9823 MHz there, 1.8 % slow (P3). At the locked corners the seed is the trimmed code or one below it (README.md). These benches therefore run about 2.2 % below the trimmed frequency with ff and wcs. Their rows do not read the frequency, but the drift figure must come from the drift bench, which runs the trim search first.

### Bench-only low V_CE

- agc_det reads 0.31 V on the detector input npn at ss, bcs and 105 C, with a 120 mVpp test signal. The bench sets its ring level with an ideal 6 uA through a kit rppd, so at bcs the level sits higher than in the ring. In the ring the same devices keep 0.39 to 0.40 V (V on P).
- apf_ac reads 0.38 V and buf_ac 0.41 V at ss, bcs, 105 C and 3.6 V. In the ring the core and the buffers keep 0.49 V there (V on P).

### Supply current at 105 C

The supply current is 307 to 311 uA with ss MOS and bcs passives at 105 C and 310 uA at fast_hot and 3.0 V. The specification bounds it at typical only, where it is 241.0 uA (README.md).

### apf_ac frequency

apf_ac drives I_F from a fixed PTAT source that does not follow rppd, so its f90 moves with the cap_cmim corner alone and is untrimmed: 1.08 to 1.11 MHz with bcs and 0.885 to 0.906 MHz with wcs. No row reads it.

## Not run

- agc at four passive crossings and at slow_cold and 3.6 V, before the mend.
- the start-up bench at the tq_agc variants of X, which were judged on the agc bench alone, except the 110 kohm filter at slow_cold.
- ol, noise, loops and servo_ring at every crossing, so the servo margins in the ring are not shown there beyond the block benches.
- drift and model at every crossing, and trim at the supply crossings, where the 27 C and 3.3 V search is the locked corner's own.
- start-up under other noise draws. signoff's `--seed` leaves the nominal seed at 1, so the bench's noise cannot be redrawn without a change to the bench.
- mismatch samples at any crossing.
- `make crossings` whole on the mended circuit. On b987e46 we reran the benches that the loop filter can move, agc at every crossing and locked corner and startup at every crossing, tt and slow_cold (M1 to M6), and osc at tt. The start-up at fast_hot (3.6 V) was not rerun on it, and neither was any bench at the crossings after 99f933f. On a5ba012, since reverted, only M7, M8 and the X runs were made.
- agc_det, which holds tq_agc too, ol, drift, the trim search and the mismatch runs, after either step of the mend.

## Cost

Each osc run took 15,021 to 15,165 accepted steps and 111 to 150 s of transient analysis on one thread. Each start-up case took 32,297 to 33,413 points (its record starts at t = 0), and a start-up run of both cases took 8 to 12 minutes. Both are inside the budgets of 60,000 and 80,000. `make crossings` took 60 minutes of wall time (P 2308 s, P3 251 s, S1 627 s, S2 441 s), three ngspice processes at most, on a machine shared with other jobs. The mend runs M1 to M6 ran from 23:23 to 00:19 UTC with three processes at most, M6 alone 39 minutes with two.
