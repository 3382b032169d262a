# Crossings

The locked corners pair each transistor extreme with the passives, supply and temperature that push the same way. slow_cold is ss MOS with wcs rppd, cap_cmim and npn13G2 at 3.0 V and -40 C, and fast_hot is ff with bcs at 3.6 V and 105 C. The specification's ranges allow the other pairings too, so we ran each block's shortest bench, the closed-loop osc bench and the start-up bench at these crossings, outside CI:

| case | MOS | rppd, cap_cmim, npn13G2 | temperature | supply | configuration |
|---|---|---|---|---|---|
| slow_cold at 3.6 V | ss | wcs | -40 C | 3.6 V | signoff/tabby_quad.toml, `--at vdd=3.6` |
| fast_hot at 3.0 V | ff | bcs | 105 C | 3.0 V | signoff/tabby_quad.toml, `--at vdd=3.0` |
| ss_bcs_{cold,hot}_{3v0,3v6} | ss | bcs | -40 and 105 C | 3.0 and 3.6 V | sweeps/crossings.toml |
| ff_wcs_{cold,hot}_{3v0,3v6} | ff | wcs | -40 and 105 C | 3.0 and 3.6 V | sweeps/crossings.toml |

sweeps/crossings.toml holds the eight passive crossings as its own corners, with the library, the drawn core and the benches of signoff/tabby_quad.toml. It includes nothing locked. Its rows are copies of those rows of tabby_quad that these benches feed, with the same limits, so that each run prints its verdicts. `make crossings` runs every case.

## Runs

Every figure below is from one of these runs, made on 2026-12-23 from this tree with signoff's fixed seed (the start-up noise is trrandom with its own fixed seed). `make crossings` is S1, S2, P1, P2 and P3 in that order.

| run | command | tq_core in the ring benches |
|---|---|---|
| S1 | `signoff sim signoff/tabby_quad.toml startup osc bias idac apf_ac servo gain_ac agc_det buf_ac --corner slow_cold --at vdd=3.6 -j 3 --out build/crossings/slow_cold_3v6` | extracted |
| S2 | `signoff sim signoff/tabby_quad.toml startup osc bias idac apf_ac servo gain_ac agc_det buf_ac --corner fast_hot --at vdd=3.0 -j 3 --out build/crossings/fast_hot_3v0` | extracted |
| P1 | `signoff sim sweeps/crossings.toml osc bias idac apf_ac servo gain_ac agc_det buf_ac --corner ss_bcs_cold_3v0,ss_bcs_cold_3v6,ss_bcs_hot_3v0,ss_bcs_hot_3v6,ff_wcs_cold_3v0,ff_wcs_cold_3v6,ff_wcs_hot_3v0,ff_wcs_hot_3v6 -j 3 --out build/crossings/passives` | extracted |
| P2 | `signoff sim sweeps/crossings.toml startup --corner ff_wcs_cold_3v0,ff_wcs_hot_3v0 -j 3 --out build/crossings/passives_startup` | extracted |
| P3 | `signoff sim sweeps/crossings.toml trim --corner ss_bcs_cold_3v0,ff_wcs_cold_3v0 -j 3 --out build/crossings/passives_trim` | extracted |
| T | `signoff sim signoff/tabby_quad.toml trim osc --corner tt,slow_cold,fast_hot -j 3 --out build/crossings/reference` | extracted |
| X | `signoff sim signoff/tabby_quad.toml trim --corner tt --schematic -j 1 --out build/crossings/schematic_trim` | schematic |
| V | a one-off script over the osc records of S1, S2, P1 and T, not part of the project | as its run |

T is the reference at the locked corners, and X compares the schematic core at tt; neither is part of `make crossings`. The osc, startup and trim benches simulate tq_core as extracted (build/extracted/tq_core.merged.spice from `make extracted`, capacitance only, parallel units merged) with every other block as its schematic and estimated wire loads. The block benches simulate their block's schematic. The schematics of tq_apf and tq_idac carry no wire loads since the core was drawn, so apf_ac and idac see no wiring at all. The trim bench always runs at 27 C and 3.3 V, and P3 takes the temperature and supply from the row's own `at`, so the corner names in P3 select only the process and passives. signoff words every verdict as met or missed "on the schematic", because the other blocks have no layout. The cells file of every ring run except X names tq_core as extracted.

These runs were made on commit 35b4790. Two changes came after them and are not in these figures: the ipf output of tq_bias went from 3.91 to 4.03 um (about 3 % more I_F, to centre the trim range on the extracted core after the slow_cold miss below), and the extracted core now carries selft=0 on every npn13G2, as the schematics do, where these runs had the kit's default. The merged netlist of these runs is the one that the closed-loop benches now make for themselves at nominal. `make crossings` has not been rerun since.

V takes the smallest V_CE of every npn13G2 over the last 50 us of each osc record, with the device list that the osc bench's own V_CE probe builds (tabby_quad.netlist). The osc bench prints only the largest V_CE, while the design aims to keep every npn13G2 between 0.35 and 1.5 V at every corner and crossing.

## Supply crossings

Block benches, from S1 and S2. Every row that these benches feed was met.

| bench | figure | ss -40 C 3.6 V (S1) | ff 105 C 3.0 V (S2) |
|---|---|---|---|
| bias | I_PTAT out (ipf) | 3.44 uA | 6.84 uA |
| bias | start-up, ramp / en | 5.9 / 0.74 us | 5.8 / 0.35 us |
| bias | decay ratio | 0 | 0 |
| bias | V_CE min / max | 0.73 / 0.84 V | 0.50 / 0.71 V |
| idac | code 0 / 31 / largest step | -21.09 / +21.09 / 1.361 % | -21.09 / +21.09 / 1.361 % |
| apf_ac | f90 | 0.906 MHz | 1.081 MHz |
| apf_ac | phase at 1 MHz, 100 mVpp | -96.6 deg | -85.8 deg |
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

Closed loop at the trim code, from S1 and S2, beside the locked corners from T. The frequency is taken from 1.00 MHz.

| figure | slow_cold 3.0 V (T) | slow_cold 3.6 V (S1) | fast_hot 3.6 V (T) | fast_hot 3.0 V (S2) | tt (T) |
|---|---|---|---|---|---|
| trim code, frequency at 27 C, 3.3 V | 31, -1.55 % | same as T | 2, +0.32 % | same as T | 16, -0.29 % |
| frequency, code held | 0.9892 MHz (-1.08 %) | 0.9922 MHz (-0.78 %) | 0.9891 MHz (-1.09 %) | 0.9870 MHz (-1.30 %) | 0.9971 MHz (-0.29 %) |
| phase error | -0.032 deg | -0.031 deg | -0.028 deg | -0.029 deg | -0.030 deg |
| amplitude, I / Q | 99.5 / 99.6 mVpp | 98.2 / 98.2 mVpp | 97.7 / 97.8 mVpp | 98.4 / 98.5 mVpp | 97.8 / 97.9 mVpp |
| THD, I / Q | 0.27 / 0.25 % | 0.28 / 0.26 % | 0.19 / 0.18 % | 0.18 / 0.17 % | 0.22 / 0.21 % |
| supply current | 184.3 uA | 188.2 uA | 312.0 uA | 308.1 uA | 239.8 uA |
| largest V_CE | 1.18 V | 1.09 V | 0.75 V | 0.75 V | 0.93 V |
| smallest V_CE (V), block | 0.48, tq_core | 0.49, tq_core | 0.43, tq_gain | 0.44, tq_gain | 0.50, tq_core |
| start-up, ramp / en | not run | 63.0 / 53.7 us | not run | 30.5 / 22.6 us | not run |

Both supply crossings kept oscillating and met every row that osc and startup feed. The higher supply at slow_cold moves the frequency by +0.3 % and the lower one at fast_hot by -0.2 %. Start-up at slow_cold and 3.6 V is the slowest case of these runs at 63 us, still well inside 150 us.

## Passives against transistors

Block benches, from P1, with ss MOS and bcs passives:

| bench | figure | -40 C 3.0 V | -40 C 3.6 V | 105 C 3.0 V | 105 C 3.6 V |
|---|---|---|---|---|---|
| bias | I_PTAT out (ipf) | 4.21 uA | 4.21 uA | 6.83 uA | 6.84 uA |
| bias | start-up, ramp / en | 6.4 / 0.69 us | 5.4 / 0.67 us | 6.2 / 0.40 us | 5.5 / 0.55 us |
| bias | decay ratio | 0 | 0 | 0 | 0 |
| bias | V_CE min / max | 0.72 / 0.84 V | 0.72 / 0.84 V | 0.50 / 0.71 V | 0.50 / 0.71 V |
| idac | code 0 / 31 / largest step | -21.09 / +21.09 / 1.361 % | -21.09 / +21.09 / 1.361 % | -21.09 / +21.09 / 1.361 % | -21.09 / +21.09 / 1.361 % |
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

Block benches, from P1, with ff MOS and wcs passives:

| bench | figure | -40 C 3.0 V | -40 C 3.6 V | 105 C 3.0 V | 105 C 3.6 V |
|---|---|---|---|---|---|
| bias | I_PTAT out (ipf) | 3.43 uA | 3.44 uA | 5.57 uA | 5.57 uA |
| bias | start-up, ramp / en | 6.3 / 0.76 us | 5.4 / 0.73 us | 5.8 / 0.60 us | 5.1 / 0.65 us |
| bias | decay ratio | 0 | 0 | 0 | 0 |
| bias | V_CE min / max | 0.73 / 0.84 V | 0.73 / 0.84 V | 0.52 / 0.70 V | 0.52 / 0.70 V |
| idac | code 0 / 31 / largest step | -21.09 / +21.09 / 1.361 % | -21.09 / +21.09 / 1.361 % | -21.09 / +21.09 / 1.361 % | -21.09 / +21.09 / 1.361 % |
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

Closed loop, from P1 (trim from P3 and start-up from P2). The trim code of each process and passives pair is the one that P3 finds at 27 C and 3.3 V.

| figure | ss bcs -40 C 3.0 V | ss bcs -40 C 3.6 V | ss bcs 105 C 3.0 V | ss bcs 105 C 3.6 V |
|---|---|---|---|---|
| trim code, frequency at 27 C, 3.3 V | 2, +0.04 % | same | same | same |
| frequency, code held | 1.0048 MHz (+0.48 %) | 1.0076 MHz (+0.76 %) | 0.9836 MHz (-1.64 %) | 0.9858 MHz (-1.42 %) |
| phase error | -0.030 deg | -0.028 deg | -0.029 deg | -0.029 deg |
| amplitude, I / Q | 98.3 / 98.4 mVpp | 97.1 / 97.2 mVpp | 98.4 / 98.5 mVpp | 97.7 / 97.8 mVpp |
| THD, I / Q | 0.32 / 0.30 % | 0.32 / 0.30 % | 0.18 / 0.16 % | 0.18 / 0.17 % |
| supply current | 224.3 uA | 228.8 uA | 305.4 uA | 309.1 uA |
| largest V_CE | 1.14 V | 1.05 V | 0.71 V | 0.71 V |
| smallest V_CE (V), block | 0.48, tq_core | 0.49, tq_core | 0.347, tq_gain | 0.337, tq_gain |
| start-up, ramp / en | not run | not run | not run | not run |

| figure | ff wcs -40 C 3.0 V | ff wcs -40 C 3.6 V | ff wcs 105 C 3.0 V | ff wcs 105 C 3.6 V |
|---|---|---|---|---|
| trim code, frequency at 27 C, 3.3 V | 31, -1.24 % (missed) | same | same | same |
| frequency, code held | 0.9922 MHz (-0.78 %) | 0.9953 MHz (-0.47 %) | 0.9715 MHz (-2.85 %) | 0.9737 MHz (-2.63 %) |
| phase error | -0.032 deg | -0.030 deg | -0.032 deg | -0.031 deg |
| amplitude, I / Q | 98.9 / 98.9 mVpp | 97.5 / 97.5 mVpp | 99.5 / 99.5 mVpp | 99.1 / 99.2 mVpp |
| THD, I / Q | 0.28 / 0.27 % | 0.29 / 0.27 % | 0.12 / 0.11 % | 0.13 / 0.12 % |
| supply current | 186.6 uA | 190.7 uA | 252.6 uA | 255.9 uA |
| largest V_CE | 1.28 V | 1.20 V | 0.82 V | 0.83 V |
| smallest V_CE (V), block | 0.49, tq_core | 0.50, tq_core | 0.46, tq_agc | 0.46, tq_agc |
| start-up, ramp / en | 55.9 / 50.1 us | not run | 188.2 / 126.5 us (missed) | not run |

Every block kept working at all eight crossings, and the ring oscillated at every one. Amplitude, THD, phase error, the largest V_CE and the block rows were met everywhere. Two rows were missed, start-up at ff, wcs, 105 C and 3.0 V and the trimmed frequency with ff and wcs (see the findings). The frequency with the code held stayed inside the +/-5 % of the drift row (worst -2.85 % at ff, wcs, 105 C, 3.0 V). The drift figure here is the osc bench's own frequency at the code that the trim search gives, not the drift bench, which was not run.

Start-up ran at two crossings only. ff with wcs at 105 C has the lowest small-signal loop gain at full I_G of the ten crossings (gain_ac gain times the all-pass gain at f90 times the attenuation, 1.10 a stage at 3.0 V and 1.11 at 3.6 V, against 1.16 to 1.23 elsewhere), so we took 3.0 V. ff with wcs at -40 C and 3.0 V has the lowest bias and gain currents (ipf 3.43 uA, ig 1.62 uA), and start-up was slowest at slow_cold in earlier runs.

## Findings

### Trim range short at wcs passives

The row freq_trimmed (+/-1 % after trim at 27 C and 3.3 V) is missed with ff MOS and wcs passives: code 31, the top of the range, gives 0.98758 MHz, -1.24 % (P3). The locked slow_cold corner misses it as well, -1.55 % at code 31 (T), so the cause is the wcs passives and not the crossing. At the other end, ss with bcs and fast_hot both trim to code 2 (+0.04 % and +0.32 %). From I_F = I_U (58 + code), the ring would need code 32.1 at ff with wcs, 32.4 at slow_cold and 1.8 to 2.0 at the fast end, so the range sits about 1.6 codes too far towards the fast end.

The likely cause is the capacitance of the drawn core. At tt the open-loop f180 at code 16 is 1.0034 MHz on the extraction (T) and 1.0235 MHz on the schematic core, which carries no wire loads (X), and the closed-loop trim moves from code 15 (+0.19 %) to code 16 (-0.29 %). If the drop is alike at every corner, 2 % is about 1.4 codes, which the schematic margins (under a tenth of a code at slow_cold) could not absorb. The extracted drop was measured at tt only. No block was changed here. The next CI run of signoff/tabby_quad.toml will show the slow_cold miss.

### Start-up at ff MOS, wcs passives and 105 C

The row startup (at most 150 us) is missed at ff, wcs, 105 C and 3.0 V: 188.2 us from the supply ramp and 126.5 us from the en edge (P2). The ring does start. In the ramp case the I amplitude passes 100 mVpp at 14.9 us and peaks at 157 mVpp at 17.7 us, and Q is inside its 5 % band from 39 us on. The five-cycle envelope of I wanders under the bench's seeded noise, and a dip to 5.1 % below its final 100.0 mVpp at 187 us sets the figure. In the en case I leaves its band for the last time at 166.5 us, 126.5 us after the en edge. The bench takes the later of I and Q in both cases.

After 60 us the ramp-case envelope stays within -2.8 to +3.3 % of its final value in the other three start-up cases (ff, wcs, -40 C from P2, and S1 and S2), apart from the tail of the settling at slow_cold and 3.6 V (+5.3 % up to 63 us). At this corner it spans -5.1 to +3.3 %, so the figure is set by the noise wander, not by slow settling. The likely cause is the small loop gain to spare, 1.10 a stage at full I_G against 1.16 to 1.23 elsewhere. The amplitude loop then holds the ring close to full I_G (its filter node sits at 0.33 to 0.37 V, against 0.22 V at the full-I_G clamp in agc_det and 0.59 to 0.63 V at -40 C) and holds the amplitude less firmly against the noise. This was not analysed further. The noise-free osc run at the same corner settles at 99.5 mVpp. The case at 3.6 V, with a loop gain of 1.11 a stage, was not run and may well miss too.

### Gain pair below the 0.35 V floor at ss and 105 C

In the ring, the gain pairs of both stages (xgain1 and xgain2, Q1a to Q2d) reach 0.337 V V_CE at ss, bcs, 105 C and 3.6 V, and 0.347 V at 3.0 V (V). No row covers it, because the specification bounds only the largest V_CE, but it is below the design's own 0.35 V floor. The ring still met every row there. The pair's bases sit one hv PMOS V_GS above the all-pass output, which is about three V_BE below vdd, and its collectors a V_BE and V_L below vdd, so its V_CE is about 3 V_BE - V_GS - V_L less the signal. Slow PMOS (the largest V_GS) at 105 C (the smallest V_BE) is the worst pairing for this margin, and the locked corners never produce it. fast_hot has ff MOS and keeps 0.43 V (T), and slow_cold is cold and keeps 0.79 V. The gain_ac bench reads 0.46 V for the same pair at ss and 105 C because its input level is a string of three diodes on an ideal current, not the all-pass output.

### Bench-only low V_CE

- agc_det reads 0.31 V on the detector input npn at ss, bcs and 105 C, with a 120 mVpp test signal. The bench sets its ring level with an ideal 6 uA through a kit rppd, so at bcs the level sits higher than in the ring. In the ring the same devices keep 0.39 to 0.40 V (V).
- apf_ac reads 0.38 V and buf_ac 0.41 V at ss, bcs, 105 C and 3.6 V. In the ring the core keeps at least 0.49 V and the buffers 0.49 V there (V).

### Supply current at 105 C

The supply current is 305 to 309 uA with ss MOS and bcs passives at 105 C, 308 uA at fast_hot and 3.0 V, and 312 uA at fast_hot (T). The specification bounds it at typical only, where it is 239.8 uA (T). S2 prints the idd row as missed at fast_hot because `--corner` replaces the row's own corner list (tt alone), so that line is no miss of the specification.

### apf_ac frequency

apf_ac drives I_F from a fixed PTAT source that does not follow rppd, so its f90 moves with the cap_cmim corner alone and is untrimmed: 1.08 to 1.11 MHz with bcs and 0.885 to 0.906 MHz with wcs. No row reads it.

## Not run

- startup at six of the eight passive crossings: ss with bcs at all four, and ff with wcs at 3.6 V at both temperatures.
- agc (amplitude loop after a supply step), ol, noise, loops and servo_ring at every crossing, so the servo and amplitude loop margins in the ring are not shown there beyond the block benches.
- drift and model at every crossing, and trim at the supply crossings, where the 27 C and 3.3 V search is the locked corner's own (T).
- mismatch samples at any crossing.
- the block benches and startup at the locked corners themselves. T reruns only trim and osc there.

## Cost

Each osc run took 15,021 to 15,161 accepted steps and 199 to 296 s of transient analysis on one thread. Each start-up case took 32,291 to 32,864 steps (the points of its record, which starts at t = 0). Both are inside the budgets of 60,000 and 80,000. `make crossings` took 87 minutes of wall time and 155 minutes of CPU, three ngspice processes at most, on a machine shared with other jobs. S1 took 21 minutes, S2 16, P1 18, P2 25 and P3 7. S1 and S2 last as long as their start-up runs.

`make crossings` exits non-zero at present, because signoff sim fails on a missed row. P2 and P3 fail on the misses above. S2 fails on the idd row alone, which it judges at fast_hot and 3.0 V because `--corner` replaces the row's own corner list, so S2 will fail until that row is left out of the run or the case moves into sweeps/crossings.toml.
