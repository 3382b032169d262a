# Mismatch and code-end records

The rows of signoff/tabby_quad.toml judge mismatch only through the open-loop ol bench (50 samples) and the core bench. The records here cover what those rows leave out: the absolute I_F and its code step under mismatch, the frequency at both ends of the code range, the closed loop under mismatch, start-up against planted offsets and the ring without its offset servos. They take too long for CI, so they live in sweeps/mc.toml and run through `make mc`.

sweeps/mc.toml holds the locked corners tt, slow_cold and fast_hot, the library and drawn core of signoff/tabby_quad.toml, and its own benches and rows. A row with a limit copies the limit of its locked row, and it is applied to every sample. A row without a limit is a record (stretch, no bound). It is there because signoff writes each sample's value to spec/values.csv, and `python3 -m tabby_quad.mc report build/mc` reads those files and prints every figure below (the ring without servos is the exception, see there). `make mc` fails when a run misses a row or fails, or when the report cannot read a record. With the records of 2026-12-23 it failed: trim_step_mc, phase_err_osc_mc and thd_osc_mc missed, and one sample of the ring without servos gave no value. The closed-loop runs of 2026-12-24 (see Closed loop under mismatch) meet phase_err_osc_mc and thd_osc_mc on the circuit of 729a897. make mc ran whole on the present circuit (the 64:256 bias cell, the mirror with one instance per 2.5 x 200 um unit) at 91333bd; the section Records of the present circuit gives every run, and the later sections keep the per-sample records of earlier circuits, each naming its commit. signoff's seeds are fixed, so sample k of a bench is the same draw in every run. We did not establish whether two different netlists (the ring with and without servos) draw alike for the same sample number.

`signoff sim` ran mismatch samples at slow_cold too when asked (`--corner slow_cold --samples 2` on if_spread), so it does not hold mismatch to the typical corner. Every record here is at tt.

## Runs

The first eight runs in the table below were made on 2026-12-23 at commits 342c5d8 to 3773cb7, before the buffer, detector and amplitude loop changes, and each bench file they ran is unchanged since its run. We ran the eight commands of `make mc` one at a time, in the background, sharing the 8 cores with other simulation jobs. The osc run used two jobs where `make mc` gives it three, and we have not run `make mc` in one go.

| run | command (`signoff sim sweeps/mc.toml ...`) | cores | wall time | tq_core |
|---|---|---|---|---|
| if_spread | `idac if_spread --corner tt --samples 50 -j 3 --out build/mc/if_spread` | 3 | 234 s | none (tq_idac and tq_apf schematics) |
| codes | `codes --corner tt,slow_cold,fast_hot --samples 0 -j 3 --out build/mc/codes` | 3 | 290 s | extracted, units merged |
| if_spread (2026-12-24) | `idac if_spread --corner tt --samples 50 -j 4 --out build/mc/if_spread`, commit 5c01125* | 4 | 484 s, loaded | none (tq_idac and tq_apf schematics) |
| codes (2026-12-24) | `codes --corner tt,slow_cold,fast_hot --samples 0 -j 3 --out build/mc/codes`, commit de7a31a* | 3 | 258 s, loaded | extracted, units merged |
| offset_op | `offset_op --corner tt --samples 50 -j 3 --out build/mc/offset_op` | 3 | 139 s | extracted (Magic's netlist) |
| plant_op | `plant_op --corner tt --samples 0 -j 1 --out build/mc/plant_op` | 1 | 22 s | extracted |
| osc | `osc --corner tt --samples 10 -j 2 --out build/mc/osc` | 2 | 1450 s | extracted (Magic's netlist) |
| startup_offset | `startup_offset --corner tt --samples 0 -j 1 --out build/mc/startup_offset` | 1 | 404 s | extracted, units merged |
| osc_noservo | `osc_noservo --corner tt --samples 10 -j 3 --out build/mc/osc_noservo` | 3 | 747 s | extracted (Magic's netlist) |
| startup | `startup --corner tt --samples 3 -j 3 --out build/mc/startup` | 3 | 1135 s | extracted (Magic's netlist) |
| osc (2026-12-24) | `osc --corner tt --samples 10 -j 3 --out build/mc/osc`, commit 729a897 | 3 | 41 min, loaded | extracted (Magic's netlist) |
| osc_extremes (2026-12-24) | `osc --corner slow_cold,fast_hot --samples 5 -j 3 --out build/mc/osc_extremes`, commit 729a897 | 3 | 27 min, loaded | extracted (Magic's netlist) |

The closed-loop command benches merge the core's parallel units at nominal only, and every run with mismatch models simulates Magic's netlist whole (tabby_quad/ring.py, cells_include). Every other block is its schematic with estimated wire loads. signoff words every verdict "on the schematic", because those blocks have no layout.

## Records of the present circuit (make mc at 91333bd)

`make mc` ran in one go at commit 91333bd on 2026-12-25: its nine runs one after the other, three jobs each where the Makefile says so, on ngspice's Sparse solver (sweeps/mc.toml; with KLU the operating point failed in 9 mismatch samples, doc/failures.md), while make model and make wide shared the 8 cores. Its offset_op record showed the planted offsets short of 3 sigma on a - b, so benches/planted_offsets.sp was resized at 93b7b62 before the startup_offset run began, and plant_op was run again by its own command (`signoff sim sweeps/mc.toml plant_op --corner tt --samples 0 -j 1 --out build/mc/plant_op`) at that commit. Wall times: if_spread 473 s, codes 244 s, offset_op 322 s, plant_op 67 s, osc 1876 s, osc_extremes 1849 s, startup_offset 444 s, osc_noservo 1535 s, startup 1204 s. The figures come from `python3 -m tabby_quad.mc report build/mc`, and for the closed-loop runs, whose failed samples leave values.csv without values, from each sample's command.log. Every figure is from the extracted core (Magic's netlist) with schematic blocks, except if_spread (schematics). `make mc` ended with a failure (make: Error 1; the report could not read 3 records, the osc, osc_extremes and osc_noservo runs with a sample missing), for the reasons given under each run.

| run | figures |
|---|---|
| if_spread | every figure of the section I_F and code step below (run at 5c01125*; * marks a commit that was not kept, doc/failures.md), to the printed digit: I_F sigma 0.464 % at code 16, largest step 1.391 % (sample 5), 0 of 50 samples above 1.4 %, code 0 / 31 at -21.07 / +21.07 % at worst |
| codes | every figure of the section Code range ends and trim margins below (run at de7a31a*), to the printed digit: margins 1.55 % (fast_hot) and 1.59 % (slow_cold), all 50 I_F samples inside both |
| offset_op, 50 samples | a - b: mean -0.09 mV, sigma 25.7 mV, 3 sigma 77.1 mV; m - n: mean +5.1 mV, sigma 22.4 mV, 3 sigma 67.1 mV (every sample solved; the 3 sigma values sized the planted offsets) |
| plant_op (93b7b62) | -77.87 mV on a - b and -68.06 mV on m - n with 687 and 3517 um rppd (780 and 2736 um planted -65.07 and -67.75 mV in make mc's own plant_op run) |
| startup_offset (the resized plants) | 145.2 us from the supply ramp and 126.7 us from the en edge, against the 150 us row; residuals within 0.54 mV on both pairs |
| osc, 10 at tt | 8 samples: phase error mean -0.031 deg, sigma 0.054 deg, amplitude 92.8 to 104.6 mVpp, THD at most 0.80 %; samples 3 and 7 failed their operating point (singular matrices at nodes of the core, the buffer and a gain stage; the osc command has no second gmin try) |
| osc_extremes, 5 at slow_cold and 5 at fast_hot | fast_hot, all 5: phase error mean -0.048 deg, sigma 0.045 deg, THD at most 0.65 %; slow_cold: samples 1 and 2 were not a steady sine in the fitted window of the 100 us run, and sample 5 gave 1.02 % THD on I, a miss of the 1 % row |
| osc_noservo, 10 at tt | 9 samples oscillate: phase error -0.430 to +0.177 deg, sigma 0.195 deg, THD 0.29 to 1.96 %, node pairs up to 47.2 mV apart; sample 7 did not oscillate |
| startup, 3 at tt | 73.1 / 66.5, 72.0 / 65.5 and 62.2 / 58.0 us (supply ramp / en edge) against 150 us; sample 2 solved its seed operating point at the second gmin |

The closed-loop samples at tt and fast_hot meet every copied row, with a phase-error sigma (0.054 and 0.045 deg over 8 and 5 samples) below the 0.086 deg of the ol bench's 50 samples, inside the sampling error of so few samples. At slow_cold the THD row is missed by one sample (1.018 % on I, read from its command.log: signoff judged no row of that run, since two of its samples gave no value), and two samples gave no steady sine. We have not established why; the osc bench's record is 100 us long, and the nominal start-up at slow_cold takes 104.7 us from the supply ramp (whole CI run of 8cf3e5d), so a slow sample may still be settling in the fitted window. These stay open in signoff/pending (mc_records). The per-sample tables below are of earlier circuits and name them.

| sample (make mc at 91333bd, extracted core) | code | phase error | I / Q amplitude | THD I / Q | frequency |
|---|---|---|---|---|---|
| tt 1 | 14 | -0.044 deg | 98.05 / 98.54 mVpp | 0.19 / 0.28 % | 0.99624 MHz |
| tt 2 | 14 | +0.000 deg | 97.36 / 97.14 mVpp | 0.38 / 0.35 % | 0.99521 MHz |
| tt 3 | | no figure: the operating point failed | | | |
| tt 4 | 14 | -0.035 deg | 104.53 / 104.59 mVpp | 0.24 / 0.45 % | 0.99122 MHz |
| tt 5 | 14 | -0.118 deg | 97.33 / 97.34 mVpp | 0.80 / 0.46 % | 0.98959 MHz |
| tt 6 | 14 | +0.046 deg | 96.87 / 96.92 mVpp | 0.27 / 0.23 % | 0.99506 MHz |
| tt 7 | | no figure: the operating point failed | | | |
| tt 8 | 14 | -0.011 deg | 92.84 / 92.87 mVpp | 0.38 / 0.41 % | 0.99453 MHz |
| tt 9 | 14 | -0.093 deg | 101.23 / 101.36 mVpp | 0.25 / 0.39 % | 0.99739 MHz |
| tt 10 | 14 | +0.009 deg | 100.23 / 100.14 mVpp | 0.40 / 0.21 % | 0.98669 MHz |
| fast_hot 1 | 1 | -0.045 deg | 97.36 / 97.80 mVpp | 0.11 / 0.18 % | 0.99762 MHz |
| fast_hot 2 | 1 | -0.005 deg | 96.97 / 96.84 mVpp | 0.33 / 0.30 % | 0.99691 MHz |
| fast_hot 3 | 0 | -0.032 deg | 96.70 / 96.61 mVpp | 0.37 / 0.25 % | 0.98206 MHz |
| fast_hot 4 | 1 | -0.035 deg | 103.23 / 103.32 mVpp | 0.20 / 0.36 % | 0.99347 MHz |
| fast_hot 5 | 1 | -0.124 deg | 95.57 / 95.60 mVpp | 0.65 / 0.38 % | 0.99150 MHz |
| slow_cold 1 | | no figure: I is not a steady sine in the fitted window | | | |
| slow_cold 2 | | no figure: I is not a steady sine in the fitted window | | | |
| slow_cold 3 | 29 | -0.028 deg | 100.27 / 99.98 mVpp | 0.59 / 0.32 % | 0.99497 MHz |
| slow_cold 4 | 29 | -0.033 deg | 106.92 / 106.96 mVpp | 0.28 / 0.56 % | 0.98848 MHz |
| slow_cold 5 | 30 | -0.107 deg | 99.38 / 99.39 mVpp | 1.02 / 0.56 % | 0.99844 MHz |

## I_F and code step

benches/if_spread.sp is tq_top with its core opened into tq_idac and the two tq_apf (schematics, the mirror with one instance per drawn unit), with every other block in place and the outputs loaded by 2 pF. A 0 V probe sits in each I_F line. The ring's DC loop is opened: each ring node is held at the ring's balanced tt level (2.111 V) through 1 kohm, so the tails sit at the ring's own voltages. With the loop closed, the operating point missed in a third of the mismatch samples once the bias cell had its 64:256 arrays; in three samples solved both ways the held ring reads the closed ring's I_F to 0.0001 uA (doc/failures.md). Each code starts its operating point afresh, and the bench's post fails a run whose operating point fell back to a transient one. The idac bench is the locked block bench (tails held at 1.2 V, the reference fed through the bench's own PMOS pair).

Run: `signoff sim sweeps/mc.toml idac if_spread --corner tt --samples 50 -j 4 --out build/mc/if_spread` at commit 5c01125* (8.1 minutes of wall time, sharing the machine with other ngspice runs), figures from `python3 -m tabby_quad.mc report build/mc`:

| figure (run if_spread, 50 samples at tt, schematic) | value |
|---|---|
| I_F at code 16, stage 1 / stage 2 | 14.95 / 14.95 uA mean, sigma 0.464 / 0.465 % |
| I_F at code 0 and code 31, both stages | 11.72 and 17.98 uA mean, sigma 0.463 to 0.466 % |
| if1/if2 at code 16 | sigma 0.033 % |
| geometric mean of if1 and if2 at code 16 | sigma 0.464 % |
| largest code step (idac) | 1.391 % (sample 5), 0 of 50 samples above 1.4 % |
| code 0 / code 31 against mid-code (idac) | -21.07 / +21.07 % at worst, every sample inside -20 / +20 % |

The bias cell alone spreads 0.45 % in ipf over 50 samples (bias bench, commit 54a48e4), so nearly all of the ring's I_F spread is still the PTAT current, now a quarter of the 1.79 % that the 9:81 cell gave (make mc's if_spread run of 2026-12-23, see Runs). The 64:256 delta-V_BE arrays give 0.42 % by hand (spice/tq_bias.spice). The mirror's own gain from ipf to if1 at code 16 spreads 0.028 % (ratio_code16_pct in the idac run). Its 2.5 x 200 um units hold the largest step at 1.391 %, where the 0.85 x 79 um units drawn one instance each gave 1.448 % and 15 of 50 samples over 1.4 % (doc/failures.md). They cost area: the mirror's array grew from 446.9 x 223.9 um to 1051.9 x 341.2 um, and the drawn core from 2.21e5 to 6.34e5 um2.

## Code range ends and trim margins

The codes command (`python3 -m tabby_quad.ring codes`) runs tabby_quad/ring.py's closed_loop_freq at codes 0 and 31 at 27 C and 3.3 V, the trim conditions, with each corner's process and passives. Run: `signoff sim sweeps/mc.toml codes --corner tt,slow_cold,fast_hot --samples 0 -j 3 --out build/mc/codes` at commit de7a31a* (4.3 minutes), whose circuit is that of the if_spread run.

| corner's process and passives (run codes, extracted core) | code 0 | code 31 |
|---|---|---|
| tt | 0.80758 MHz (-19.24 %) | 1.21413 MHz (+21.41 %) |
| slow_cold (ss, wcs) | 0.66812 MHz (-33.19 %) | 1.00597 MHz (+0.60 %) |
| fast_hot (ff, bcs) | 0.99454 MHz (-0.55 %) | 1.49274 MHz (+49.27 %) |

A part at fast_hot's process still trims within +1 % if code 0 runs it no faster than 1.01 MHz, so it may be 1.01 / 0.99454 - 1 = 1.55 % faster than the nominal ff part. A part at slow_cold's process may be 1 - 0.99 / 1.00597 = 1.59 % slower. The ipf outputs of tq_bias were widened from 6.23 to 6.24 um to share the margin; before, it was 1.71 and 1.44 % (doc/failures.md). With the frequency taken proportional to the geometric mean of if1 and if2 at code 16, all 50 I_F samples lie inside both margins (3.3 and 3.4 sigma). This counts I_F mismatch only. Capacitor and transistor mismatch in the stages move the frequency too, and they are not in these shares; the model's trim yield below counts them neither.

The record before the bias cell and mirror changes (make mc's if_spread and codes runs of 2026-12-23, see Runs, and the codes run on the extracted core of 8f9c304): I_F sigma 1.79 %, largest step 1.433 % on the merged mirror schematic, fast margin 1.19 % with 72 % of the I_F samples inside and slow margin 2.14 % with 90 %.

## Closed loop under mismatch

The osc bench seeds each sample's code from its own open-loop run at 27 C and 3.3 V, as in the locked rows, so the frequency below is that of the seed code and not a trimmed figure. This record is of the circuit with the matched output buffers, the detector's unit arrays and the amplitude loop with its 0.4 MHz filter pole (commit 729a897, whose circuit is that of the README's whole CI run). It was made with two of `make mc`'s runs, one after the other, on 2026-12-24, while other simulations shared the 8 cores:

- `signoff sim sweeps/mc.toml osc --corner tt --samples 10 -j 3 --out build/mc/osc`
- `signoff sim sweeps/mc.toml osc --corner slow_cold,fast_hot --samples 5 -j 3 --out build/mc/osc_extremes`

Both simulate Magic's netlist of the core whole, with every other block as its schematic. The table is the output of `python3 -m tabby_quad.mc`'s closed-loop report over those two records, with the codes from each sample's command log.

| sample (extracted core) | code | phase error | I / Q amplitude | THD I / Q | frequency |
|---|---|---|---|---|---|
| tt 1 | 13 | +0.013 deg | 98.87 / 98.86 mVpp | 0.41 / 0.32 % | 0.99128 MHz |
| tt 2 | 15 | +0.021 deg | 97.50 / 97.48 mVpp | 0.20 / 0.38 % | 0.99517 MHz |
| tt 3 | 15 | -0.069 deg | 99.36 / 99.76 mVpp | 0.40 / 0.31 % | 0.99872 MHz |
| tt 4 | 14 | +0.058 deg | 99.51 / 99.37 mVpp | 0.10 / 0.16 % | 0.99237 MHz |
| tt 5 | 15 | -0.109 deg | 97.06 / 97.43 mVpp | 0.66 / 0.49 % | 0.99541 MHz |
| tt 6 | 17 | -0.011 deg | 99.09 / 99.22 mVpp | 0.33 / 0.40 % | 0.98727 MHz |
| tt 7 | 16 | -0.016 deg | 93.35 / 93.42 mVpp | 0.46 / 0.75 % | 0.99306 MHz |
| tt 8 | 15 | +0.196 deg | 99.91 / 99.83 mVpp | 0.95 / 0.76 % | 0.98879 MHz |
| tt 9 | 14 | -0.032 deg | 99.38 / 99.31 mVpp | 0.42 / 0.58 % | 0.98853 MHz |
| tt 10 | 13 | +0.175 deg | 99.94 / 99.95 mVpp | 0.51 / 0.61 % | 0.98799 MHz |
| tt mean / sigma | | +0.023 / 0.098 deg | 98.4 / 98.5 mVpp, 2.0 mVpp sigma | 0.44 / 0.48 % | 0.9919 MHz, 0.38 % sigma |
| slow_cold 1 | 28 | +0.016 deg | 101.45 / 101.41 mVpp | 0.51 / 0.39 % | 0.98877 MHz |
| slow_cold 2 | 30 | +0.030 deg | 100.52 / 100.50 mVpp | 0.29 / 0.50 % | 0.98666 MHz |
| slow_cold 3 | 30 | -0.053 deg | 101.71 / 102.15 mVpp | 0.45 / 0.32 % | 0.99197 MHz |
| slow_cold 4 | 29 | +0.078 deg | 101.87 / 101.69 mVpp | 0.12 / 0.18 % | 0.98663 MHz |
| slow_cold 5 | 30 | -0.119 deg | 99.25 / 99.68 mVpp | 0.83 / 0.65 % | 0.98739 MHz |
| fast_hot 1 | 0 | +0.005 deg | 97.93 / 97.97 mVpp | 0.35 / 0.27 % | 0.99143 MHz |
| fast_hot 2 | 1 | +0.006 deg | 96.01 / 95.98 mVpp | 0.14 / 0.29 % | 0.98678 MHz |
| fast_hot 3 | 1 | -0.060 deg | 98.44 / 98.80 mVpp | 0.36 / 0.29 % | 0.98842 MHz |
| fast_hot 4 | 1 | +0.059 deg | 98.80 / 98.71 mVpp | 0.11 / 0.16 % | 0.99660 MHz |
| fast_hot 5 | 1 | -0.116 deg | 96.12 / 96.44 mVpp | 0.54 / 0.38 % | 0.98662 MHz |

Every one of the 20 samples meets the THD row (largest 0.95 % at tt sample 8, 0.83 % at slow_cold, 0.54 % at fast_hot), the amplitude row (93.4 to 102.2 mVpp) and the +/-0.3 deg of the nominal phase-error row (largest 0.196 deg). `signoff sim` judged the copied rows at the two extremes too, where the specification gives +/-1 deg.

The closed-loop phase error spreads 0.098 deg sigma at tt over ten samples (0.077 and 0.068 deg over five at slow_cold and fast_hot). The ol bench's 50 samples at tt give 0.080 deg at the ring nodes and at the pins alike (whole CI run of commit 729a897; the pins' own share, pin minus ring, is 0.014 deg sigma at commit 758868f). Before the buffers were matched, the closed loop gave 0.164 deg, twice the open-loop figure, and the buffers' sink and diode mismatch explains that gap (about 0.11 deg sigma by hand, doc/design_review.rst R8). What is left now, 0.098 against 0.080 deg, is inside the sampling error of a ten-sample sigma: its 90 % interval is 0.73 to 1.65 times the estimate, so the two figures cannot be told apart without more closed-loop samples. The closed loop also differs from the ol bench in ways that we have not split out: each sample runs at its own code (13 to 17) where ol runs code 16, the all-pass stages run at the full 100 mVpp, and the servo residuals and the detector offset act only in the closed loop.

Sample k draws the same seed as before, but the buffers and the detector arrays added instances, and we have not established that the kit's draws of the other devices stay the same when the instance list changes. Sample 8, the worst before, is again the worst in THD and in phase error (+0.196 deg, code 15), so the draws of the ring's own devices look the same; the figures of a sample should still be compared with care across the two records.

The record before the buffer, detector and loop changes follows (run osc, 10 at tt, commit 3773cb7):


The osc bench seeds each sample's code from its own open-loop run at 27 C and 3.3 V, as in the locked rows, so the frequency below is that of the seed code and not a trimmed figure.

| sample (run osc, 10 at tt, extracted core, commit 3773cb7) | code | phase error | I / Q amplitude | THD I / Q | frequency |
|---|---|---|---|---|---|
| 1 | 13 | +0.028 deg | 98.35 / 98.29 mVpp | 0.53 / 0.43 % | 0.99748 MHz |
| 2 | 14 | +0.055 deg | 94.23 / 94.49 mVpp | 0.41 / 0.57 % | 0.98886 MHz |
| 3 | 14 | -0.144 deg | 96.20 / 96.58 mVpp | 0.40 / 0.34 % | 0.99242 MHz |
| 4 | 14 | +0.039 deg | 99.80 / 99.49 mVpp | 0.32 / 0.41 % | 0.99855 MHz |
| 5 | 14 | -0.126 deg | 95.14 / 95.65 mVpp | 0.27 / 0.17 % | 0.98897 MHz |
| 6 | 17 | -0.048 deg | 100.67 / 100.88 mVpp | 0.31 / 0.36 % | 0.99318 MHz |
| 7 | 15 | -0.060 deg | 98.83 / 99.10 mVpp | 0.43 / 0.73 % | 0.98556 MHz |
| 8 | 15 | +0.313 deg | 96.55 / 96.45 mVpp | 1.04 / 1.11 % | 0.99596 MHz |
| 9 | 14 | -0.207 deg | 99.27 / 99.18 mVpp | 0.44 / 0.61 % | 0.99482 MHz |
| 10 | 13 | +0.230 deg | 99.99 / 99.92 mVpp | 0.34 / 0.51 % | 0.99413 MHz |
| mean | | +0.008 deg | 97.9 / 98.0 mVpp | 0.45 / 0.52 % | 0.9930 MHz |
| sigma | | 0.164 deg | 2.22 / 2.09 mVpp | 0.22 / 0.26 % | 0.42 % |

The codes are from each sample's command log. The closed-loop phase error spreads 0.164 deg sigma, about twice the open-loop figure of the ol bench, so mean + 3 sigma is 0.50 deg. That is inside the +/-1 deg of the mismatch row and on the 0.5 deg stretch. Sample 8 is above the +/-0.3 deg that the specification gives for the nominal part at tt. THD rises from 0.22 % nominal to 0.45 to 0.52 % mean, and sample 8 misses the 1 % row on both outputs (1.04 and 1.11 %). Every amplitude is inside 85 to 115 mVpp. The review traced the spread to the output buffers and the THD of sample 8 to the detector's offset (doc/design_review.rst, R8 and R9), and the record above is on the mended circuit.

## Ring node pair offsets and planted offsets

benches/ring_noservo.spice is tq_top without its two tq_servo instances. Each servo sources and sinks the same 1.5 uA at balance, so the gain stages keep their followers' own bias, and two NMOS diodes load the bias cell's servo outputs in the servos' place. It is a bench-local copy, so no cell of spice/ changes. offset_op takes the operating point of that ring at code 16.

| figure (runs offset_op, 50 samples, and plant_op, nominal, at tt, extracted core) | a - b | m - n |
|---|---|---|
| offset without servos, mean | -1.19 mV | +2.17 mV |
| offset without servos, sigma | 21.4 mV | 22.4 mV |
| 3 sigma | 64.2 mV | 67.3 mV |
| planted, ring without servos | -64.33 mV | -67.85 mV |

The planted offsets (benches/planted_offsets.sp) are two rppd (w = 0.5 um) from node a and from node m to vss, 780 um and 2736 um long, about 4.9 and 1.5 uA at the nodes' 2.0 V. The ring couples the two pairs, so the lengths were solved from one plant_op run with each resistor alone and then trimmed in two more runs, to within 1 % of 3 sigma on both pairs.

## Start-up with planted offsets

startup_offset is the start-up bench with the same two resistors in the ring with its servos, at the seed code (14).

| figure (run startup_offset, tt, extracted core) | supply ramp | en edge |
|---|---|---|
| start-up to within 5 % of final amplitude | 29.1 us | 23.7 us |
| residual a - b over the last 20 us | +0.042 mV | -0.018 mV |
| residual m - n over the last 20 us | +0.008 mV | +0.471 mV |

Both cases are well inside 150 us, and faster than the 41.2 and 34.9 us of the nominal start-up in the last whole CI run (README). The servos hold every pair within 2 mV by the end of the record. An earlier run of the same deck at commit 706e0ec, before the command printed the residuals, took 579 s and gave the same start-up times.

## Ring without servos

osc_noservo runs the settled closed loop on the ring without servos (benches/osc_noservo.sp), at the same seed code as the osc bench. Its operating point starts from the same draws as offset_op (sample 1 gives -16.39 mV on a - b in both).

| sample (run osc_noservo, 10 at tt, extracted core) | phase error | amplitude match | a - b | m - n | THD I / Q |
|---|---|---|---|---|---|
| 1 | -0.036 deg | +0.027 dB | -14.32 mV | +6.14 mV | 1.27 / 1.45 % |
| 2 | +0.103 deg | +0.005 dB | +4.25 mV | -8.73 mV | 0.26 / 0.27 % |
| 3 | +0.163 deg | -0.045 dB | +16.65 mV | -0.20 mV | 0.92 / 0.64 % |
| 4 | +0.433 deg | +0.057 dB | -20.03 mV | +22.91 mV | 1.62 / 2.14 % |
| 5 | +0.002 deg | -0.056 dB | -28.73 mV | -14.15 mV | 1.72 / 1.71 % |
| 6 | +0.202 deg | +0.035 dB | +18.26 mV | -35.60 mV | 1.35 / 1.67 % |
| 7 | +0.104 deg | -0.080 dB | -17.58 mV | -39.63 mV | 2.43 / 2.00 % |
| 8 | no oscillation | | -20.34 mV | +40.57 mV | |
| 9 | +0.224 deg | +0.017 dB | -6.85 mV | -14.46 mV | 0.98 / 0.97 % |
| 10 | -0.332 deg | +0.048 dB | +29.57 mV | -12.20 mV | 1.87 / 1.94 % |

The offsets are the time mean over the fit window. Sample 8 never left its operating point, so its command stopped ("record holds fewer than two whole cycles") and signoff wrote no value of any noservo row to values.csv. Its offsets are the operating-point values in its osc_noservo.log. The report therefore reads every sample's figures from its command.log, and it marks sample 8 as an error.

Without servos the node pairs sit up to 40 mV apart, against the 0.2 mV residual of the servo bench. One part in ten does not oscillate, THD is above 1 % in seven of the nine that do (up to 2.43 %), and the phase error spreads 0.211 deg sigma over those nine (mean +0.096 deg), against 0.164 deg with servos. The amplitude match stays within 0.08 dB, because the amplitude loop sets both pairs. An earlier run of three samples on one core (741 s) gave samples 1 to 3 as above.

## Start-up under mismatch

The locked start-up bench over three mismatch samples, each at its own seed code.

| sample (run startup, 3 at tt, extracted core) | code | supply ramp | en edge |
|---|---|---|---|
| 1 | 13 | 38.3 us | 35.9 us |
| 2 | 14 | 44.6 us | 33.0 us |
| 3 | 14 | 38.1 us | 30.8 us |

Every sample starts within 45 us, against 150 us. Three samples say nothing about the tail of the distribution.

## Detector offset

An offset current at the input of a full-wave rectifier leaves a square-wave ripple at f in the detector sum, and the amplitude loop turns that ripple into gain modulation at f, which shows up as second harmonic. The agc_det bench therefore prints each detector's offset current (offset_i_na, offset_q_na). Three extra tq_agc instances take a DC input of pi/4 of the 50 mV peak on both detectors, then with the I sign flipped, then with the Q sign flipped. Half the change of the detector sum (the current in Xmpd) when one sign flips is that detector's offset. At this input level a gain error between the rectifier's two paths weighs exactly as it does in the ripple at f (pi/8 of the 1 uA peak), so the figure covers the transconductor offset and the rectifier mirror together. tests/test_agc_det.py plants an input offset on the kit at tt and checks that it reads back as offset/(R + r_e) on the right detector.

The detector transconductors are now eight unit npn13G2 a side, with 5 x 5 um PMOS and 4 x 8 um NMOS copy mirrors (2 x 4 um before). The kit draws 10 % area sigma per npn13G2 instance whatever its Nx, so only repeated instances average it. The rectifier mirrors and their replica counterparts are unchanged. The hand estimate below takes the kit's per-device sigma (7 mV um NMOS and 4.5 mV um PMOS over sqrt(WL), so sqrt(2) more for a pair, plus the mobility and 3 nm width terms) and gm/Id from the tt operating point.

| source (1 sigma at recti, per detector) | before | after |
|---|---|---|
| npn pair, 3.7 mV / sqrt(N) over R + r_e = 49 kohm | 75 nA (N = 1) | 26.5 nA (N = 8) |
| PMOS copy of I_p (gm/Id 5.1 before, 6.8 after) | 11.8 nA | 8.7 nA |
| PMOS copy of I_n | 11.8 nA | 8.7 nA |
| NMOS fold mirror (gm/Id 8.2) | 28.9 nA | 14.5 nA |
| rectifier mirror 4 x 8 um, weighted pi/8 | 6.3 nA | 6.3 nA |
| total | 82 nA | 33 nA |

| figure (agc_det, 50 samples at tt, schematic) | before | after |
|---|---|---|
| offset_i_na, mean / sigma | -1.4 / 90.4 nA | -0.4 / 38.3 nA |
| offset_q_na, mean / sigma | -4.4 / 78.9 nA | -2.6 / 32.9 nA |
| offset, smallest / largest of I and Q | -224.5 / +182.8 nA | -104.2 / +99.2 nA |
| balance amplitude, mean / sigma | 100.10 / 1.74 mVpp | 99.93 / 1.84 mVpp |
| detector sum at the offset input, sigma | 121 nA | 46.5 nA |

Both runs were `signoff sim signoff/tabby_quad.toml agc_det --corner tt --samples 50 -j 2 --out build/sim_det_mc`, the first into build/sim_det_mc_before at commit 6b15d6b (the bench with its offset instances, the block as before) and the second at commit a40a1ef. The means and sigmas were computed from each sample's run.log, and signoff printed the same sigmas. Both detectors now sit below the 40 nA target, the I detector with little margin (38.3 nA, and 50 samples leave about 10 % uncertainty on a sigma).

The larger mirrors put their poles near 5 to 7 MHz (12 and 25 MHz before), so a 100 mVpp sine reaches the rectifier about 1.5 % smaller than a DC input of the same peak. The replica's share went from 7.42 to 7.36 um to balance at 100 mVpp again. The 1.2 MHz pole of the detector sum is set by the Xmpd/Xmpd1 diode (about 0.8 pF of gate at 1.25 uA), and an AC probe into that node gives 1.176 MHz before and after, since none of the larger devices sits on it.

| figure (agc_det, schematic) | tt | slow_cold | fast_hot |
|---|---|---|---|
| balance amplitude, before (commit 6b15d6b) | 99.6 mVpp | 102.8 mVpp | 98.8 mVpp |
| balance amplitude, after (commit a40a1ef) | 99.9 mVpp | 103.8 mVpp | 98.5 mVpp |
| nominal offset I / Q, after | -1.1 nA | -0.2 nA | -1.0 nA |
| tq_agc supply current, after (before) | 22.65 (22.68) uA | 17.02 (17.06) uA | 29.93 (29.95) uA |
| lowest / highest npn13G2 V_CE, after | 0.54 / 0.96 V | 0.64 / 1.14 V | 0.42 / 0.75 V |

The arrays run each unit at an eighth of the current, so V_BE falls by V_T ln 8 and the transconductor's V_CE with it. The PMOS diodes went to W/L 1 to give that back: at fast_hot the lowest V_CE is 0.42 V, as before, where 3 x 6 um diodes left 0.35 V.

The closed loop right after the detector change, before the buffer and loop changes, from `signoff sim sweeps/mc.toml osc --corner tt --samples 3 -j 2 --out build/sim_osc_mc` at commit 9ff6cb7 (extracted core, Magic's netlist). The section on the closed loop above has the record of the whole circuit.

| sample (run osc, 3 at tt, extracted core) | code | phase error | I / Q amplitude | THD I / Q | frequency |
|---|---|---|---|---|---|
| 1 | | no figure: the open-loop seed found no operating point | | | |
| 2 | 15 | -0.019 deg | 97.82 / 97.79 mVpp | 0.20 / 0.38 % | 0.99510 MHz |
| 3 | 15 | -0.025 deg | 99.53 / 99.95 mVpp | 0.42 / 0.33 % | 0.99869 MHz |

These are not the draws of the ten samples above. The tq_agc netlist now holds 28 more npn13G2, and samples 2 and 3 came out at code 15 with other phase errors, so the kit's draws moved for devices outside the detector too. In sample 1 the ol_seed operating point failed (gmin stepping, source stepping and the transient operating point, at nodes of the bias cell and the core). The same ol_seed deck of sample 1, with only the earlier tq_agc put back into its cells, converged. Two samples cannot show the THD tail, so sample 8's 1.04 / 1.11 % is not re-judged here.
