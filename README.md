# tabby-quad

tabby-quad is a 1 MHz sine quadrature oscillator IP on IHP SG13G2 for a microcontroller's sensor peripheral, which takes its I/Q excitation and demodulation reference from it. Two fully balanced signal-differencing all-pass stages, each followed by an emitter-degenerated gain stage, form a ring with one inversion. Each all-pass stage subtracts a unity buffer from a low-pass of gain 2, which gives (1 - s tau)/(1 + s tau) and -90 degrees at omega0 = I_F/(8 n_F V_T C), so the ring nodes ahead of the two stages are I and Q. I_F is a PTAT current times a 5-bit code, so V_T cancels. An amplitude loop servoes the gain current so that the ring settles at 100 mVpp differential, a DC servo per stage nulls the offset of each ring node pair, and emitter followers drive the outputs into 2 pF.

```
        +------------------------------ crossed (one inversion) ------------------------------+
        v                                                                                      |
  I: a,b --[ATT 1:5]--> [APF1] --g1,f1--> [GAIN1] --> Q: m,n --[ATT 1:5]--> [APF2] --> [GAIN2] -+
     |   \                ^ if1             ^ adj1        |   \                ^ if2      ^ adj2
  [BUF I] [SERVO1 -> adj2]                            [BUF Q] [SERVO2 -> adj1]
     v            [IDAC: I_U (58 + code), two outputs]    v       [AGC: |I| + |Q| -> ig1, ig2]
   ip,in          [BIAS: PTAT, static start-up, ZTAT]   qp,qn
```

All circuits are hand-written ngspice subcircuits in spice/, one block a file, on the kit's npn13G2, sg13_hv MOS, rppd and cap_cmim. The core (the I_F mirror and both all-pass stages, tq_core) is drawn, and every bench that uses it simulates its extraction; the other blocks are simulated as schematics with estimated wire loads.

## Results

The figures below come from one whole `.ci/run` in a fresh clone with an empty HOME and shared/ beside it (commit 8cf3e5d, 2026-12-25), except where a line says otherwise. The ring benches and the core bench simulate the extracted core (Magic's netlist with selft=0 on each npn13G2), and every other block is its schematic with estimated wire loads. Since commit 3aa7f69 every simulation of the two CI configurations runs on ngspice's KLU solver, except the bias, noise and gain_ac decks; on one ol sample and one closed-loop drift run it gave the same figures to eight and nine digits as the former solver (doc/failures.md).

| row | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| frequency after trim at 27 C, 3.3 V (code) | +/-1 % | -0.63 % (14) | -0.47 % (30) | -0.55 % (0) |
| I/Q phase error, closed loop at the trim seed code | +/-0.3 deg (tt), +/-1 deg | -0.031 deg (14) | -0.032 deg (29) | -0.028 deg (0) |
| phase error at the ring nodes, open loop, mean -/+ 3 sigma of 50 samples | +/-1 deg (stretch 0.5) | -0.274 to +0.240 deg | | |
| phase error at the pins, open loop, mean -/+ 3 sigma of the same 50 samples | +/-1 deg | -0.273 to +0.244 deg | | |
| I/Q amplitude match, mean -/+ 3 sigma of 50 samples | +/-0.2 dB | -0.076 to +0.051 dB | | |
| phase error per % of load difference between the I and Q pins (load_skew) | at most 0.05 deg/% (project) | 0.032 | 0.038 | 0.026 |
| amplitude, I and Q | 85 to 115 mVpp | 97.9 | 99.9 | 96.9 |
| THD, I / Q | at most 1 % | 0.22 / 0.21 % | 0.28 / 0.26 % | 0.19 / 0.18 % |
| supply current | at most 300 uA (tt) | 261.1 uA | | |
| largest npn13G2 V_CE, settled oscillation | at most 1.5 V | 0.96 V | 1.18 V | 0.80 V |
| I_F trim at code 0 / 31 against mid-code | -20 / +20 % | -21.09 / +21.09 % | same | same |
| largest code step | at most 1.4 % | 1.361 % | 1.361 % | 1.361 % |
| PTAT cell start-up / decay ratio | 20 us / 0.25 | 9.1 us / 0 | 9.3 us / 0 | 8.9 us / 0 |
| V_BE/R loop phase margin, delta-V_BE loop gain margin | 45 deg, 6 dB | 87.9 deg, 12.80 dB | 88.3 deg, 12.79 dB | 87.3 deg, 12.82 dB |
| offset servo decay ratio / residual / unity gain, alone | 0.25 / 2 mV / 8 kHz | 0 / 0.20 mV / 21.9 kHz | 0 / 0.20 mV / 17.6 kHz | 0 / 0.20 mV / 27.0 kHz |
| offset servo in the ring, phase margin / unity gain | 45 deg / 8 kHz | 53.0 deg / 15.3 kHz | 54.5 deg / 11.1 kHz | 51.1 deg / 21.0 kHz |
| amplitude loop in the oscillating ring, phase margin / crossover (agc_loop) | at least 45 deg (project) | 53.3 deg / 123.8 kHz | 53.5 deg / 136.9 kHz | 52.3 deg / 108.2 kHz |
| amplitude loop decay ratio, supply stepped up and down | at most 0.25 | 0 / 0 | 0 / 0 | 0 / 0 |
| noise at one all-pass input, 1 MHz (stretch, .noise estimate) | at most 30 nV/rtHz | 95.2 nV/rtHz | | |
| frequency drift, code held, -40/105 C and 3.0/3.6 V | +/-5 % | -2.55 to +0.68 % | -2.37 to +0.86 % | -2.44 to +0.71 % |
| start-up to within 5 %, supply ramp / en edge | at most 150 us | 69.4 / 65.9 us | 104.7 / 97.6 us | 63.9 / 57.0 us |
| model against the closed-loop transistors, code 16 (model) | +/-2 % | +0.29 % | +0.57 % | +0.23 % |
| model phase error at code 16 (model) | +/-0.3 deg (tt) | -0.036 deg | | |

The closed-loop benches run at the code that the open-loop seed at 27 C and 3.3 V gives, which is within one code of the trimmed code (29 against 30 at slow_cold). The supply current at fast_hot is 339.5 uA in the osc bench, which the specification does not bound there. The I_F mirror's per-unit devices and the 64:256 bias arrays slowed start-up (69.4 / 65.9 us at tt against 44.6 / 37.2 us at 729a897); the row holds with 45 us to spare at slow_cold.

The output buffers add little to the phase error under mismatch: over the 50 ol samples the phase error at the pins spreads 0.080 deg sigma, the same to the printed digit as at the ring nodes, and the pins' own share (pin minus ring) is 0.014 deg sigma (`signoff sim signoff/tabby_quad.toml ol --corner tt --samples 50 -j 2` at commit 758868f, outside CI, before the loop changes). Closed loop, eight mismatch samples at tt spread 0.054 deg sigma (make mc at 91333bd, extracted core and schematic blocks, doc/mc.md; two more failed their operating point), where the earlier buffers gave 0.164 deg.

Records made outside CI, each in its own document: `make mc` in one go at 91333bd (doc/mc.md, the present circuit; extracted core and schematic blocks, if_spread on the schematics alone): I_F sigma 0.464 % over 50 samples at tt, largest step 1.391 %, 1.55 % and 1.59 % of trim margin at fast_hot and slow_cold with all 50 I_F samples inside both, start-up with 3 sigma planted offsets in 145.2 / 126.7 us, and the closed loop under mismatch, where one slow_cold sample reads 1.018 % THD and four of 20 samples gave no figure (pending mc_records); the model's 32-code sweep and 500-sample yields (`make model` started at a908c2c, doc/model.md and doc/datasheet.md; source model, its parameters from the extracted core and schematic blocks: phase error mean + 3 sigma 0.278 deg at tt, 100 / 100 / 99.6 % of parts trim within +/-1 % at tt, slow_cold and fast_hot); the crossings (`make crossings`'s benches startup, agc and osc, doc/crossings.md, the circuit of 729a897); and the noise split (`make noise`, doc/noise.md, an earlier circuit). What they leave open is in signoff/pending.

The last whole runs: `.ci/run` in a fresh clone with an empty HOME, alone on the 8-core machine, took 27 minutes 40 seconds of wall time at commit 1df5952 (161 CPU-minutes) and 28 minutes 13 seconds at 8cf3e5d (165 CPU-minutes). In both, make test ran pytest (507 passed) beside tq_core and tabby_quad, both SIGNOFF PASS (tabby_quad's spec stage 1382 and 1385 s, its planted faults 193 and 210 s), and tabby_quad's values.csv is the same in both to the printed digit. signoff/tq_wide.toml is not part of it (see Second ring).

## Second ring

tq_wtop tunes a decade with a 4-bit coarse code n = c0 + 2 c1 + 4 c2 + 8 c3 on top of the same 5-bit fine code, and aims at n/8 MHz (n = 8 is the 1 MHz ring). tq_coarse turns ipf round and mirrors it as ipfw = ipf n/8 into the unchanged drawn core, and feeds the amplitude-loop OTA tail (0.25 uA a step of n up to n = 8, 62.5 nA a step above) and the servo tails (min(n, 8) steps of 31 nA). tq_wagc switches the zero resistor as 8 R/n and scales its OTA input width with n, and tq_wservo takes its OTA tail at a port of its own. signoff/tq_wide.toml holds the second ring's rows, all of them the project's, with the limits of the 1 MHz rows. The figures below come from `make wide-signoff` (`signoff run signoff/tq_wide.toml -j 3`) started at commit 44da69a, schematic blocks and the extracted core: SIGNOFF OPEN, 22 of 23 rows met and startup_ramp_n15 on pending, in 51.7 minutes of wall time beside make mc and make model (the amplitude-loop probe at n = 2 alone took 52,088 steps and 638 s there). Every figure is the same to the printed digit as in the whole CI run of ec1d38a*, where tq_wide ran beside the other two configurations (* marks a commit that was not kept, doc/failures.md). tq_wide is not part of make test (pending wide_ci).

```
  c0..c3 (n = 1..15)                       trim0..trim4
        |                                       |
  [BIAS] --ipf--> [COARSE] --ipfw = ipf n/8--> [tq_core: IDAC + APF1, APF2] --> [GAIN1, GAIN2] --> ring as above
                     |  \
                     |   '--OTA tail (n)--> [WAGC: Rz = 8 R / n by c0..c3, OTA width ~ n] --> ig1, ig2
                     '--servo tails (min(n, 8))--> [WSERVO1, WSERVO2] --> adj1, adj2
  ring nodes --> [BUF I, BUF Q] --> ip, in, qp, qn            vdd, vss, en as in tq_top
```

| row | limit | n = 2, tt | slow_cold | fast_hot | n = 15, tt | slow_cold | fast_hot |
|---|---|---|---|---|---|---|---|
| seed code, closed-loop frequency | | 12, 0.2464 MHz | 27, 0.2542 MHz | 0, 0.2483 MHz | 17, 1.855 MHz | 31, 1.816 MHz | 3, 1.852 MHz |
| I/Q phase error | +/-1 deg | -0.017 | -0.026 | -0.017 | -0.051 | -0.057 | -0.048 |
| amplitude, I / Q | 85 to 115 mVpp | 94.4 / 94.5 | 97.5 / 97.5 | 93.9 / 94.0 | 106.8 / 106.8 | 110.0 / 110.0 | 105.3 / 105.3 |
| THD, I / Q | at most 1 % | 0.13 / 0.14 | 0.18 / 0.15 | 0.11 / 0.13 | 0.11 / 0.11 | 0.19 / 0.18 | 0.07 / 0.07 |
| largest npn13G2 V_CE, settled oscillation | at most 1.5 V | 0.96 | 1.18 | 0.80 | 0.97 | 1.21 | 0.80 |
| gain pairs' lowest V_CE | at least 0.35 V | 0.599 | 0.802 | 0.350 | 0.706 | 0.884 | 0.487 |
| amplitude loop decay ratio, worse of supply up and down | at most 0.25 | 0 | 0 | 0 | 0.11 | 0.09 | 0.19 |
| supply current | at most 300 uA (n = 15, tt) | 228.1 uA | 179.0 uA | 293.6 uA | 297.1 uA | 226.3 uA | 389.9 uA |
| start-up, supply ramp / en edge (tt) | at most 150 periods | 60.1 / 59.5 | | | 167.9 / 119.5 (missed) | | |
| amplitude loop phase margin, crossover (tt) | at least 45 deg | 65.7 deg, 33.9 kHz | | | 46.3 deg, 151 kHz | | |
| trimmed frequency at 27 C, 3.3 V (code) | +/-1 % | -0.02 % (13) | | | +0.13 % (18) | | |
| model against the closed loop, largest of n = 2, 8, 15 | +/-2 % | +0.47 % | | | | | |

At n = 8 the fine-code search lands at -0.53 % (code 14). At n = 2 and fast_hot the gain pairs sit 0.1 mV above their 0.35 V row, at the seed code 0, so the followers were left as they are.

`make wide` records start-up at slow_cold and fast_hot at n = 2 and n = 15, start-up at n = 2 with planted offsets, and the 50-sample open-loop mismatch runs at n = 2 and n = 15 (doc/wide.md, make wide started at 2287241, 67.7 minutes at three jobs). At n = 15 the supply-ramp case misses the 150 periods at both corners (167.1 at slow_cold, 189.8 at fast_hot; the en edge 132.8 and 135.2); every n = 2 case meets it (at most 107.1), and so does start-up with 3 sigma planted offsets at n = 2 (52.1 / 56.0). The mismatch rows are met: phase error at the ring nodes -0.239 to +0.208 deg at n = 2 and -0.354 to +0.249 deg at n = 15 (mean -/+ 3 sigma), at the pins -0.237 to +0.207 and -0.349 to +0.249 deg, amplitude match within -0.070 to +0.066 dB. The whole CI run of ec1d38a* with all three configurations side by side took 75.3 minutes and tq_wide's n = 2 amplitude-loop probe passed the command time-out under that load, so make test runs tq_core and tabby_quad, and `make wide-signoff` runs tq_wide alone (pending wide_ci).

## Model

The model (doc/model.md, tabby_quad/model.py) takes each stage's tau, excess phase and gain from the ol bench, I_F of every code from the idac bench, n_F V_T from a two-device bench and the ring's amplitude from a closed-loop run, all made by its own command bench at the corner it runs at. signoff holds its frequency to the closed-loop transistors (model_freq) and its phase error at typical to 0.3 degrees (model_phase_tt). `make model` adds the 32-code trim sweep and the 500-sample phase-error, amplitude-match and trim yields at every corner, with the mismatch drawn from a 50-sample run at tt, and writes its records to build/model/CORNER/.

The second ring's model (doc/model.md, tabby_quad/wide_model.py) repeats the ol (as wide_ol), idac and npn_vt runs at the current of each coarse code n, since the stages fitted at n = 8 with tau scaled by 8/n miss the closed loop by +2.36 % at n = 2. Its bench wide_model in signoff/tq_wide.toml compares it with closed-loop runs at code 16 at n = 2, 8 and 15, and row model_freq_wide holds the largest error within +/-2 % at tt (+0.47, +0.39 and +0.37 % in make wide-model at 44da69a, about six minutes of one core). `make wide-model` adds the block runs at every other n and writes build/model/wide/model_wide.json, from which the datasheet plots the frequency against both codes.

The IP has no logic that acts during a run: the trim code and en are static pins. There is therefore no logic bench, no digital flow and no logic fault. The planted faults are two circuit faults on the schematic blocks (servo_polarity, idac_msb_half), one circuit fault in the drawn mirror that moves a figure of the model (idac_fixed_unit_dummy, drawn and counted in the schematic alike, so LVS passes) and one layout fault (layout_if2_unit_on_if1, caught by LVS).

## Layout

![tq_core](doc/layout.png)

tq_core is drawn by a Magic script, layout/tq_core.tcl, which places the kit's device generators (sg13_hv MOS, rppd, cap_cmim) and the kit's own npn13G2 cell, and draws each wire. It is 1071.9 x 591.2 um (6.34e5 um2, 2.21e5 um2 with the former 0.85 x 79 um mirror units). The I_F mirror (layout/idac.tcl) sits below: 345 units of 2.5 x 200 um (25 reference units, 58 + 31 for each output and 142 dummies) in five columns of 69 rows under one thick-oxide rectangle, the reference units in the middle and each code group split over mirrored positions about the array's centre, so that if1 and if2 see the same gradient, with a dummy column on each side and dummies at both ends of the centre column. The schematic (spice/tq_idac.spice) holds one instance per drawn unit, the dummies included, because the kit draws a width error per instance. The two all-pass stages (layout/apf_pair.tcl) sit above as mirror images of each other: their Q1/Q2 pairs and diode stacks share one common-centroid npn array with dummy columns, and the four 5 pF capacitors form a cross, each stage holding two opposite corners. if1 and if2 cross a 20 um channel on equal-layer runs to the stages' tails.

`make layout` writes the GDS under build/layout, runs DRC and LVS through signoff, extracts the core and renders doc/layout.png. Every bench that uses the core simulates Magic's extraction, with selft=0 added to each npn13G2 as in the schematics (`make extracted`, tabby_quad/extracted.py); signoff checks that file against the schematic and Magic's capacitance. The closed-loop command benches (tabby_quad/ring.py and loops.py) run at nominal, and there they merge the parallel mirror units of one drain into one device (m = N) and drop the shorted dummies, and merge the bias cell's parallel npn13G2 units likewise (tabby_quad/extracted.py). That keeps every net and capacitor and the figures, and nearly halves the run time of a closed-loop transient. With the bias cell's 64:256 arrays merged so, the osc transient at tt took 15,085 steps and 115.1 s of analysis time (commit de7a31a*, a commit that was not kept, on a loaded machine) against 15,087 steps and 98.6 s with the 9:81 cell (commit 2ddb9a4), within the 1.3 times that the larger arrays were allowed; in the whole CI run of 8cf3e5d, on the KLU solver, it took 15,085 steps and 100.6 s. A run with mismatch models keeps Magic's netlist whole, because the kit draws a width error per instance, which a merged group would take m times over.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V |
| en | input | high runs the IP; low turns every current off and resets the amplitude loop |
| trim0 .. trim4 | input | static vdd-level CMOS code (trim4 the MSB); I_F = I_U (58 + code) |
| ip, in | output | I, differential, near VDD - 2 V_BE - V_L, into 2 pF each |
| qp, qn | output | Q, lagging I by 90 degrees, same levels |

Block ports follow the plan, with two changes. First, tq_gain has two more ports, adjp and adjn, the sources of its input followers. The offset servo of the ring node pair that a gain stage drives trims those follower currents, so the gain pair itself runs balanced (tq_servo's cp/cn go there instead of onto the ring nodes). With the correction on the loads instead, the gain pair carried the all-pass stage's output offset, and the I/Q amplitude match missed its row (doc/failures.md). Second, tq_buf holds the I and the Q followers on one sink diode, which ibo1 and ibo2 feed together, so the diode and the bias mirrors move both buffers alike and only the sinks set the I/Q difference at the pins.

| block | ports |
|---|---|
| tq_bias | vdd vss en ipf iba1 iba2 ibg1 ibg2 ibs1 ibs2 ibc ibo1 ibo2 izr |
| tq_idac | vdd vss trim0 trim1 trim2 trim3 trim4 ipf if1 if2 |
| tq_apf | vdd vss inp inn if ib outp outn |
| tq_core | vdd vss trim0 trim1 trim2 trim3 trim4 ipf ib1 ib2 a b g1 f1 m n g2 f2 |
| tq_gain | vdd vss inp inn ig ib adjp adjn outp outn |
| tq_servo | vdd vss sp sn ib cp cn |
| tq_agc | vdd vss ip in qp qn izr ib en ig1 ig2 |
| tq_buf | vdd vss inp_i inn_i inp_q inn_q ib outp_i outn_i outp_q outn_q (the I and Q followers in one block on one sink diode, which ibo1 and ibo2 both feed) |
| tq_top | vdd vss en trim0 trim1 trim2 trim3 trim4 ip in qp qn |

## Use

```
make bench CORNER=tt TEMP=27          # one bench at one corner (BENCH=osc by default)
make trim                             # the 5-bit code at each corner
make layout                           # the drawn core: GDS, DRC, LVS, extraction, picture
make model                            # the model at every corner, its 32-code sweep and 500-sample yields
make noise                            # the noise bench at tt and its split by source
make datasheet RUN_COMMIT=abc1234 WIDE_COMMIT=def5678  # doc/datasheet.md from the signoff runs' and the models' records, made at those commits
make datasheet-wide WIDE_COMMIT=def5678  # the second ring's section of doc/datasheet.md alone
make wide-model                       # the second ring's model at every coarse code, at tt (about 11 minutes)
make mc                               # mismatch and code-end records outside CI (doc/mc.md, over an hour)
make crossings                        # the ten crossings outside CI (doc/crossings.md)
make trim FREQ=0.3                    # the 5-bit code at each corner, and the second ring's n and fine code for 0.3 MHz
make wide                             # the second ring's records outside CI (doc/wide.md, about an hour)
make wide-signoff                     # signoff run of the second ring's configuration alone (about 31 minutes)
make test                             # pytest beside signoff run of tq_core and tabby_quad
```

`make bench` takes CORNER as the process letter (tt, ss, ff), which selects the corner tt, slow_cold or fast_hot of signoff/tabby_quad.toml; TEMP and VDD move that corner's temperature and supply. Every simulating target first writes the core's GDS and its annotated extraction (`make gds`, `make extracted`, about a minute). `make test` is the test command of the project, and .ci/run calls it after installing the Python packages. `make hints` rewrites the start values of the ring benches' operating point.

## Tools

- ngspice (45 here), with the IHP SG13G2 kit under PDK_ROOT (models compiled for ngspice with OSDI).
- Python 3 with numpy, scipy, matplotlib and pytest.
- `signoff`, the project's sign-off command. Its last line decides: only SIGNOFF PASS is signed off. What is not met or not built yet stands in signoff/pending, which `make test` prints ahead of the run.

## Simulation notes

- Every npn13G2 runs with selft=0. The kit's self-heating network returns NaN from a zero-current start, and some mismatch samples then had no operating point. At these currents a device warms by well under 1 K.
- The ring benches step with gear integration at 10 ns at most. The first settled run, at 5 ns with trapezoidal integration and an I_F mirror of 219 separate devices, had not finished after 20 minutes, and trapezoidal integration took about four times the steps of gear on the same record. At 100 points a cycle the integration error should move both stages alike, so into the frequency rather than the I/Q phase; a comparison against a 5 ns run has not been made.
- The closed-loop ring benches start Newton from the tt operating point (benches/gen/op_hints.inc, nodesets only, rewritten by `make hints`), and gmin is 1e-10 S. The ol bench takes the same start values at gmin 1e-12 S. Without them one mismatch sample (seed 3) fell back to a transient operating point that settled a wrong state and seeded code 31 instead of 15, and at 1e-10 S another (seed 39) failed gmin stepping. With them every sample goes through dynamic gmin stepping, which costs time, and a run whose operating point falls back to a transient one gives no figure. With the 64:256 bias cell a few mismatch samples miss the operating point at any one gmin, each gmin in other samples, so the ol bench is a command (`python3 -m tabby_quad.ring ol`) that runs benches/ol.sp with ngspice's transient fallback off and runs a missed sample again from the start at 1e-10 S and then 1e-11 S; it prints the gmin that solved it (op_gmin) and keeps each missed try's log beside the run (doc/failures.md).
- The start-up bench injects seeded Gaussian current noise (trrandom) between the I nodes, sized from the noise bench, because ngspice's devices are silent in a transient. Its envelope is the fitted fundamental of each cycle, averaged over five cycles.
- The amplitude loop exists only while the ring oscillates, so no AC run can see it. The agc_loop bench (`python3 -m tabby_quad.loops agc`) opens it in a settled transient instead. A copy of tq_agc as simulated moves the steering gates (Xms1a, Xms2a) off the filter node, and six 3 mV tones from 29 to 261 kHz sit in series between the two. Each side is fitted at every tone at once over 400 us after 120 us of settling, T = -v(x)/v(y) at each tone, and the crossover and phase margin are interpolated between the tones. The fit refuses a window with fewer than ten periods of a tone. One run is about 52,000 steps at 10 ns, 380 to 400 s on a loaded machine.
- The agc bench steps the supply up from 3.0 V to the corner's supply and down from 3.6 V to it, and row agc_stability takes the worse decay ratio. A corner at a range end takes a 0.3 V step in its empty direction (3.0 to 3.3 V, or 3.6 to 3.3 V). A later envelope excursion below 0.5 % of the settled amplitude counts as none.
- The second ring's benches (benches/wide_*.sp, `python3 -m tabby_quad.wide`) reuse the ring command benches of tabby_quad/ring.py, post.py and loops.py. Each deck gives its times in periods of n/8 MHz and caps the step at 1 % of the period, so a run takes about as many steps at every n: an osc run 15,000 steps (at n = 2 and tt, 15,086 steps and 129 s), a start-up case 32,000 to 34,000 (the noise source holds each value for a twentieth of a period), an agc direction 20,000 and the amplitude-loop probe 52,000, whose tones and times scale by 8/n. The supply ramp (10 us) and the supply step's edge (1 us) stay as the specification gives them. Each start-up case is a job of its own, and start-up counts periods of the target from the start of the ramp or the en edge.
- The agc figure leaves out the envelope cycles that overlap the 1 us supply edge and takes the ripple ahead of the step about a straight line. At n = 2 the edge is a quarter cycle, whose own fit read as a first lobe of the wrong sign, and at slow_cold the envelope was still settling at the step, which had read as 7 mV of ripple and hid the excursion.
- `make trim FREQ=F` measures the frequency per coarse step and fine unit at the n nearest F by one open-loop run, picks the n whose ideal fine code for F lies nearest mid-range (a tie goes to the lower n), and searches the fine code closed loop from there.
- The open-loop bench does not cut the ring. It injects a test current into one ring node pair at a time at the balanced operating point, so each stage's response is the ratio of the two pairs' voltages with every real load in place. The amplitude loop sits at full I_G there, because the operating point has no signal.
