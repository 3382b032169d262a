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

The figures below come from one whole `.ci/run` in a fresh clone with an empty HOME and shared/ beside it (commit 729a897, 2026-12-24), except where a line says otherwise; a second whole run at commit 8f9c304 gave the same values.csv. The ring benches and the core bench simulate the extracted core (Magic's netlist with selft=0 on each npn13G2), and every other block is its schematic with estimated wire loads. The block benches (bias, idac, servo, load_skew) simulate their block's schematic. Corners: tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C, wcs passives and hbt), fast_hot (ff, 3.6 V, 105 C, bcs). The datasheet (doc/datasheet.md, `make datasheet RUN_COMMIT=8f9c304`) is generated from the second whole run's records (commit 8f9c304, the same circuit) and from `make model` at commit 07c0532 (the same circuit), and gives every row with its source.

| row | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| frequency after trim at 27 C, 3.3 V (code) | +/-1 % | +0.52 % (15) | +0.41 % (31) | -0.70 % (0) |
| I/Q phase error, closed loop at the trim seed code | +/-0.3 deg (tt), +/-1 deg | -0.030 deg (14) | -0.033 deg (29) | -0.029 deg (1) |
| phase error at the ring nodes, open loop, mean -/+ 3 sigma of 50 samples | +/-1 deg (stretch 0.5) | -0.260 to +0.219 deg | | |
| phase error at the pins, open loop, mean -/+ 3 sigma of the same 50 samples | +/-1 deg | -0.259 to +0.220 deg | | |
| I/Q amplitude match, mean -/+ 3 sigma of 50 samples | +/-0.2 dB | -0.090 to +0.077 dB | | |
| phase error per % of load difference between the I and Q pins (load_skew) | at most 0.05 deg/% (project) | 0.032 | 0.038 | 0.026 |
| amplitude, I and Q | 85 to 115 mVpp | 97.8 | 100.1 | 97.0 |
| THD, I / Q | at most 1 % | 0.22 / 0.20 % | 0.27 / 0.25 % | 0.19 / 0.17 % |
| supply current | at most 300 uA (tt) | 248.9 uA | | |
| largest npn13G2 V_CE | at most 1.5 V | 0.96 V | 1.18 V | 0.80 V |
| I_F trim at code 0 / 31 against mid-code | -20 / +20 % | -21.09 / +21.09 % | same | same |
| largest code step | at most 1.4 % | 1.361 % | 1.361 % | 1.361 % |
| PTAT cell start-up / decay ratio | 20 us / 0.25 | 5.7 us / 0 | 6.8 us / 0 | 5.1 us / 0 |
| V_BE/R loop phase margin, delta-V_BE loop gain margin | 45 deg, 6 dB | 87.9 deg, 10.05 dB | 88.3 deg, 10.01 dB | 87.4 deg, 10.10 dB |
| offset servo decay ratio / residual / unity gain, alone | 0.25 / 2 mV / 8 kHz | 0 / 0.20 mV / 21.9 kHz | 0 / 0.20 mV / 17.6 kHz | 0 / 0.20 mV / 27.0 kHz |
| offset servo in the ring, phase margin / unity gain | 45 deg / 8 kHz | 52.9 deg / 15.3 kHz | 54.8 deg / 11.0 kHz | 50.7 deg / 21.2 kHz |
| amplitude loop in the oscillating ring, phase margin / crossover (agc_loop) | at least 45 deg (project) | 52.9 deg / 125.0 kHz | 55.7 deg / 130.6 kHz | 51.5 deg / 114.9 kHz |
| amplitude loop decay ratio, supply stepped up and down | at most 0.25 | 0 / 0 | 0 / 0 | 0 / 0 |
| noise at one all-pass input, 1 MHz (stretch, .noise estimate) | at most 30 nV/rtHz | 95.2 nV/rtHz | | |
| frequency drift, code held, -40/105 C and 3.0/3.6 V | +/-5 % | -1.13 to +1.23 % | -1.26 to +1.16 % | -2.28 to -0.04 % |
| start-up to within 5 %, supply ramp / en edge | at most 150 us | 44.6 / 37.2 us | 70.7 / 64.4 us | 32.5 / 26.2 us |
| model against the closed-loop transistors, code 16 (model) | +/-2 % | +0.34 % | +0.92 % | +0.12 % |
| model phase error at code 16 (model) | +/-0.3 deg (tt) | -0.036 deg | | |

The closed-loop benches run at the code that the open-loop seed at 27 C and 3.3 V gives, which is within two codes of the trimmed code (14 against 15 at tt, 29 against 31 at slow_cold, 1 against 0 at fast_hot). The supply current at fast_hot is 324.7 uA in the osc bench, which the specification does not bound there. slow_cold now trims at code 31, the end of the range, so a slow part has no code to spare; the trim range is the next design step (signoff/pending, trim_yield).

The output buffers add little to the phase error under mismatch: over the 50 ol samples the phase error at the pins spreads 0.080 deg sigma, the same to the printed digit as at the ring nodes, and the pins' own share (pin minus ring) is 0.014 deg sigma (`signoff sim signoff/tabby_quad.toml ol --corner tt --samples 50 -j 2` at commit 758868f, outside CI, before the loop changes). Closed loop, ten mismatch samples at tt spread 0.098 deg sigma (make mc, doc/mc.md), where the earlier buffers gave 0.164 deg.

Records made outside CI, each in its own document: the closed-loop mismatch samples at tt and at both extremes (`make mc`'s osc runs, doc/mc.md, this circuit), the crossings (`make crossings`'s benches startup, agc and osc, doc/crossings.md, this circuit), the model's 32-code sweep and 500-sample yields (`make model` at commit 07c0532 on this circuit, in doc/datasheet.md; doc/model.md describes the model with the tables of commit f0a8b44, an earlier circuit), and the noise split (`make noise`, doc/noise.md, an earlier circuit). What they leave open is in signoff/pending.

That run's verdicts: tq_core SIGNOFF PASS (DRC 76 s, LVS 25 s, extraction 23 s, the core rows 174 s, the layout fault 41 s) and tabby_quad SIGNOFF PASS (29 of 29 rows, 3216 s; the three faults 136 s), with 363 pytest tests passed. That run shared the 8 cores with the mismatch and crossing records (load 12 to 21) and took 58.5 minutes. A second whole run in a fresh clone with an empty HOME, at commit 8f9c304 (the same circuit, benches and configurations, with the decay-ratio fix and its tests), took 29.7 minutes of wall time (1779 s) with two other ngspice runs on the machine during its first ten minutes: both configurations SIGNOFF PASS, 366 pytest tests passed in 77 s, tabby_quad's rows 1563 s and its faults 115 s, tq_core's rows 116 s, and a values.csv equal to the first run's line for line. The whole run is therefore close to its 30-minute budget on 8 cores; the agc_loop probe (about 52,000 steps a corner) and the two-way agc bench are what it added since the 20.2-minute run of commit 928b78c.

## Model

The model (doc/model.md, tabby_quad/model.py) takes each stage's tau, excess phase and gain from the ol bench, I_F of every code from the idac bench, n_F V_T from a two-device bench and the ring's amplitude from a closed-loop run, all made by its own command bench at the corner it runs at. signoff holds its frequency to the closed-loop transistors (model_freq) and its phase error at typical to 0.3 degrees (model_phase_tt). `make model` adds the 32-code trim sweep and the 500-sample phase-error, amplitude-match and trim yields at every corner, with the mismatch drawn from a 50-sample run at tt, and writes its records to build/model/CORNER/.

The IP has no logic that acts during a run: the trim code and en are static pins. There is therefore no logic bench, no digital flow and no logic fault. The planted faults are two circuit faults on the schematic blocks (servo_polarity, idac_msb_half), one circuit fault in the drawn mirror that moves a figure of the model (idac_fixed_unit_dummy, drawn and counted in the schematic alike, so LVS passes) and one layout fault (layout_if2_unit_on_if1, caught by LVS).

## Layout

![tq_core](doc/layout.png)

tq_core is drawn by a Magic script, layout/tq_core.tcl, which places the kit's device generators (sg13_hv MOS, rppd, cap_cmim) and the kit's own npn13G2 cell, and draws each wire. It is 467 x 474 um (2.21e5 um2). The I_F mirror (layout/idac.tcl) sits below: 345 units of 0.85 x 79 um in five columns, the reference units in the middle and each code group split over mirrored positions about the array's centre, so that if1 and if2 see the same gradient, with a dummy column on each side and dummies at both ends of the centre column. The two all-pass stages (layout/apf_pair.tcl) sit above as mirror images of each other: their Q1/Q2 pairs and diode stacks share one common-centroid npn array with dummy columns, and the four 5 pF capacitors form a cross, each stage holding two opposite corners. if1 and if2 cross a 20 um channel on equal-layer runs to the stages' tails.

`make layout` writes the GDS under build/layout, runs DRC and LVS through signoff, extracts the core and renders doc/layout.png. Every bench that uses the core simulates Magic's extraction, with selft=0 added to each npn13G2 as in the schematics (`make extracted`, tabby_quad/extracted.py); signoff checks that file against the schematic and Magic's capacitance. The closed-loop command benches (tabby_quad/ring.py and loops.py) run at nominal, and there they merge the parallel mirror units of one drain into one device (m = N) and drop the shorted dummies (tabby_quad/extracted.py). That keeps every net and capacitor and the figures, and nearly halves the run time of a closed-loop transient. A run with mismatch models keeps Magic's netlist whole, because the kit draws a width error per instance, which a merged group would take m times over.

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
make datasheet RUN_COMMIT=abc1234     # doc/datasheet.md from a signoff run's and the model's records, made at that commit
make mc                               # mismatch and code-end records outside CI (doc/mc.md, over an hour)
make crossings                        # the ten crossings outside CI (doc/crossings.md)
make test                             # pytest, then signoff run on every configuration
```

`make bench` takes CORNER as the process letter (tt, ss, ff), which selects the corner tt, slow_cold or fast_hot of signoff/tabby_quad.toml; TEMP and VDD move that corner's temperature and supply. Every simulating target first writes the core's GDS and its annotated extraction (`make gds`, `make extracted`, about a minute). `make test` is the test command of the project, and .ci/run calls it after installing the Python packages. `make hints` rewrites the start values of the ring benches' operating point.

## Tools

- ngspice (45 here), with the IHP SG13G2 kit under PDK_ROOT (models compiled for ngspice with OSDI).
- Python 3 with numpy, scipy, matplotlib and pytest.
- `signoff`, the project's sign-off command. Its last line decides: only SIGNOFF PASS is signed off. What is not met or not built yet stands in signoff/pending, which `make test` prints ahead of the run.

## Simulation notes

- Every npn13G2 runs with selft=0. The kit's self-heating network returns NaN from a zero-current start, and some mismatch samples then had no operating point. At these currents a device warms by well under 1 K.
- The ring benches step with gear integration at 10 ns at most. The first settled run, at 5 ns with trapezoidal integration and an I_F mirror of 219 separate devices, had not finished after 20 minutes, and trapezoidal integration took about four times the steps of gear on the same record. At 100 points a cycle the integration error should move both stages alike, so into the frequency rather than the I/Q phase; a comparison against a 5 ns run has not been made.
- The closed-loop ring benches start Newton from the tt operating point (benches/gen/op_hints.inc, nodesets only, rewritten by `make hints`), and gmin is 1e-10 S. The ol bench takes the same start values at gmin 1e-12 S. Without them one mismatch sample (seed 3) fell back to a transient operating point that settled a wrong state and seeded code 31 instead of 15, and at 1e-10 S another (seed 39) failed gmin stepping. With them every sample goes through dynamic gmin stepping, which costs time, and a run whose operating point falls back to a transient one gives no figure.
- The start-up bench injects seeded Gaussian current noise (trrandom) between the I nodes, sized from the noise bench, because ngspice's devices are silent in a transient. Its envelope is the fitted fundamental of each cycle, averaged over five cycles.
- The amplitude loop exists only while the ring oscillates, so no AC run can see it. The agc_loop bench (`python3 -m tabby_quad.loops agc`) opens it in a settled transient instead. A copy of tq_agc as simulated moves the steering gates (Xms1a, Xms2a) off the filter node, and six 3 mV tones from 29 to 261 kHz sit in series between the two. Each side is fitted at every tone at once over 400 us after 120 us of settling, T = -v(x)/v(y) at each tone, and the crossover and phase margin are interpolated between the tones. The fit refuses a window with fewer than ten periods of a tone. One run is about 52,000 steps at 10 ns, 380 to 400 s on a loaded machine.
- The agc bench steps the supply up from 3.0 V to the corner's supply and down from 3.6 V to it, and row agc_stability takes the worse decay ratio. A corner at a range end takes a 0.3 V step in its empty direction (3.0 to 3.3 V, or 3.6 to 3.3 V). A later envelope excursion below 0.5 % of the settled amplitude counts as none.
- The open-loop bench does not cut the ring. It injects a test current into one ring node pair at a time at the balanced operating point, so each stage's response is the ratio of the two pairs' voltages with every real load in place. The amplitude loop sits at full I_G there, because the operating point has no signal.
