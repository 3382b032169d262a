# Mismatch and code-end records

The rows of signoff/tabby_quad.toml judge mismatch only through the open-loop ol bench (50 samples) and the core bench. The records here cover what those rows leave out: the absolute I_F and its code step under mismatch, the frequency at both ends of the code range, the closed loop under mismatch, start-up against planted offsets and the ring without its offset servos. They take too long for CI, so they live in sweeps/mc.toml and run through `make mc`.

sweeps/mc.toml holds the locked corners tt, slow_cold and fast_hot, the library and drawn core of signoff/tabby_quad.toml, and its own benches and rows. A row with a limit copies the limit of its locked row, and it is applied to every sample. A row without a limit is a record (stretch, no bound). It is there because signoff writes each sample's value to spec/values.csv, and `python3 -m tabby_quad.mc report build/mc` reads those files and prints every figure below. signoff's seeds are fixed, so sample k of a bench is the same draw in every run. We did not establish whether two different netlists (the ring with and without servos) draw alike for the same sample number.

`signoff sim` ran mismatch samples at slow_cold too when asked (`--corner slow_cold --samples 2` on if_spread), so it does not hold mismatch to the typical corner. Every record here is at tt.

## Runs

All runs were made on 2026-12-23 from this branch, at commits 342c5d8 to 75e33b8, and each bench file they ran is unchanged since its run. We ran the eight commands of `make mc` one at a time, in the background, sharing the 8 cores with other simulation jobs. Two of them used fewer jobs than `make mc` gives them, and we have not run `make mc` in one go.

| run | command (`signoff sim sweeps/mc.toml ...`) | cores | wall time | tq_core |
|---|---|---|---|---|
| if_spread | `idac if_spread --corner tt --samples 50 -j 3 --out build/mc/if_spread` | 3 | 234 s | none (tq_idac and tq_apf schematics) |
| codes | `codes --corner tt,slow_cold,fast_hot --samples 0 -j 3 --out build/mc/codes` | 3 | 290 s | extracted, units merged |
| offset_op | `offset_op --corner tt --samples 50 -j 3 --out build/mc/offset_op` | 3 | 139 s | extracted (Magic's netlist) |
| plant_op | `plant_op --corner tt --samples 0 -j 1 --out build/mc/plant_op` | 1 | 22 s | extracted |
| osc | `osc --corner tt --samples 10 -j 2 --out build/mc/osc` | 2 | 1450 s | extracted (Magic's netlist) |
| startup_offset | `startup_offset --corner tt --samples 0 -j 1 --out build/mc/startup_offset` | 1 | 404 s | extracted, units merged |
| osc_noservo | `osc_noservo --corner tt --samples 3 -j 1 --out build/mc/osc_noservo` | 1 | 741 s | extracted (Magic's netlist) |
| startup | `startup --corner tt --samples 3 -j 3 --out build/mc/startup` | 3 | 1135 s | extracted (Magic's netlist) |

The closed-loop command benches merge the core's parallel units at nominal only, and every run with mismatch models simulates Magic's netlist whole (tabby_quad/ring.py, cells_include). Every other block is its schematic with estimated wire loads. signoff words every verdict "on the schematic", because those blocks have no layout.

## I_F and code step

benches/if_spread.sp is tq_top with its core opened into tq_idac and the two tq_apf (schematics), with every other block in place and the outputs loaded by 2 pF. A 0 V probe sits in each I_F line. At DC the drawn core differs from these schematics only by its wire capacitance, so the ring's own operating point sets the tail voltages. Each code starts its operating point afresh, and the bench's post fails a run whose operating point fell back to a transient one (doc/failures.md). The idac bench is the locked block bench (tails held at 1.2 V, ideal reference).

| figure (run if_spread, 50 samples at tt, schematic) | value |
|---|---|
| I_F at code 16, stage 1 / stage 2 | 14.89 / 14.89 uA mean, sigma 1.79 / 1.78 % |
| I_F at code 0 and code 31, both stages | 11.67 and 17.91 uA mean, sigma 1.78 to 1.79 % |
| if1/if2 at code 16 | sigma 0.056 % |
| geometric mean of if1 and if2 at code 16 | sigma 1.78 % |
| largest code step (idac) | 1.433 % (sample 30), 9 of 50 samples above 1.4 % |
| code 0 / code 31 against mid-code (idac) | -21.06 / +21.06 % at worst, every sample inside -20 / +20 % |

Both stages move together, so the spread comes from the bias cell's PTAT current and the reference side of the mirror, not from the mirror's two outputs. The idac bench alone, with its ideal 5 uA reference, spreads 0.61 % at code 16 (the sigma that signoff printed for if_code16_ua in the same run).

## Code range ends and trim margins

The codes command (`python3 -m tabby_quad.ring codes`) runs tabby_quad/ring.py's closed_loop_freq at codes 0 and 31 at 27 C and 3.3 V, the trim conditions, with each corner's process and passives.

| corner's process and passives (run codes, extracted core) | code 0 | code 31 |
|---|---|---|
| tt | 0.81041 MHz (-18.96 %) | 1.22135 MHz (+22.13 %) |
| slow_cold (ss, wcs) | 0.67028 MHz (-32.97 %) | 1.01170 MHz (+1.17 %) |
| fast_hot (ff, bcs) | 0.99816 MHz (-0.18 %) | 1.50180 MHz (+50.18 %) |

A part at fast_hot's process still trims within +1 % if code 0 runs it no faster than 1.01 MHz, so it may be 1.01 / 0.99816 - 1 = 1.19 % faster than the nominal ff part. A part at slow_cold's process may be 1 - 0.99 / 1.01170 = 2.14 % slower. With the frequency taken proportional to the geometric mean of if1 and if2 at code 16, 72 % of the 50 I_F samples lie inside the fast margin and 90 % inside the slow one. This counts I_F mismatch only. Capacitor and transistor mismatch in the stages move the frequency too, and they are not in these shares.

## Closed loop under mismatch

The osc bench seeds each sample's code from its own open-loop run at 27 C and 3.3 V, as in the locked rows, so the frequency below is that of the seed code and not a trimmed figure.

| sample (run osc, 10 at tt, extracted core) | code | phase error | I / Q amplitude | THD I / Q | frequency |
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

The codes are from each sample's command log. The closed-loop phase error spreads 0.164 deg sigma, about twice the open-loop figure of the ol bench, so mean + 3 sigma is 0.50 deg. That is inside the +/-1 deg of the mismatch row and on the 0.5 deg stretch. Sample 8 is above the +/-0.3 deg that the specification gives for the nominal part at tt. THD rises from 0.22 % nominal to 0.45 to 0.52 % mean, and sample 8 misses the 1 % row on both outputs (1.04 and 1.11 %). Every amplitude is inside 85 to 115 mVpp. We have not found the cause of sample 8 (doc/failures.md).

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

osc_noservo runs the settled closed loop on the ring without servos (benches/osc_noservo.sp), at the same seed code as the osc bench.

| sample (run osc_noservo, 3 at tt, extracted core) | phase error | amplitude match | a - b | m - n | THD I / Q |
|---|---|---|---|---|---|
| 1 | -0.036 deg | +0.027 dB | -14.32 mV | +6.14 mV | 1.27 / 1.45 % |
| 2 | +0.103 deg | +0.005 dB | +4.25 mV | -8.73 mV | 0.26 / 0.27 % |
| 3 | +0.163 deg | -0.045 dB | +16.65 mV | -0.20 mV | 0.92 / 0.64 % |

The offsets are the time mean over the fit window, and THD is from the command logs. Without servos the node pairs sit 4 to 17 mV apart while oscillating (up to 18 mV at the operating point), against the 0.2 mV residual of the servo bench, and THD reaches 1.45 %. Three samples are too few to show the phase-error spread that design review S2 expects without servos, and they stay within +/-0.17 deg.

## Start-up under mismatch

The locked start-up bench over three mismatch samples, each at its own seed code.

| sample (run startup, 3 at tt, extracted core) | code | supply ramp | en edge |
|---|---|---|---|
| 1 | 13 | 38.3 us | 35.9 us |
| 2 | 14 | 44.6 us | 33.0 us |
| 3 | 14 | 38.1 us | 30.8 us |

Every sample starts within 45 us, against 150 us. Three samples say nothing about the tail of the distribution.
