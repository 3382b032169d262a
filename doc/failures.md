# Design failures

Each entry gives what failed, the cause and the fix. A figure in an entry comes from the run that the entry names, which is often older than the circuit of today; the current figures are in the README, from the whole CI run that it cites. A commit marked * (for example de7a31a*) was made on a line of work whose commits were not kept in this history; that line's last state landed later as commits 49024d3 (the 1 MHz ring) and 3446a47 (the second ring), and the figures of such a commit stand as they were recorded then.

## All-pass stage and servo

- **Q9/Q10 at 0.34 V V_CE at tt.** The plan put the gate of their hv NMOS cascodes one V_BE below vdd, assuming a V_GS near 0.7 V. With body effect the hv NMOS V_GS is about 1.0 V. Fix: the cascode gate goes to vdd, which gives 0.62 to 1.16 V over the three corners (apf_ac, schematic).
- **No headroom for the servo's steering pair.** A 5T OTA with an NMOS mirror load sits near one NMOS V_GS (0.7 V), too low for an NMOS steering pair and its tails. Fix: a replica reference puts the steering pair's gates at 1.3 to 1.7 V, and the integrator settles there.
- **Servo loop gain far too high.** An undegenerated weak-inversion steering pair into 45 kohm loads gives gm R_L near 2, which would need about 500 pF for a 10 kHz loop. Fix: 300 kohm rppd degeneration between split tails and a 0.25 uA OTA tail, with a 9 pF integrator; fu stays at 9.2 to 11.1 kHz over corners because it rests on the R_L/R_s ratio (servo bench, schematic).
- **Servo bench read a settling tail as rectification.** The first rectification figure (-0.45 mV) came from the offset step still settling in the signal run. Fix: the signal run moves the step out of the record and compares against the pre-step residual (0.003 mV).
- **apf_ac bench had 1.75 % sigma on f90 under mismatch.** The bench's own I_F mirror (20/2 um) dominated. Fix: 400 um2 bench mirrors for I_F and the load sinks (0.17 % sigma).

## Bias cell and I_F mirror

- **ZTAT output drifted +/-4 % over temperature.** The first mix (1 uA PTAT plus 1 uA of V_BE/R) was too light on PTAT, because V_BE under a PTAT bias together with the rppd TC needs about 1.5 times the PTAT share. Fix: the V_BE/R resistor shortened to 542 um (2.4 uA) and the PTAT branch of each ZTAT output narrowed, giving +/-0.2 % over -40 to 105 C at tt (bias, schematic).
- **ipf 5.33 uA against 5 uA.** The hand-calculated delta-V_BE resistor ignored base current and the rppd head resistance. Fix: lengthened from 106 um to 113 um, giving 5.005 uA at tt (bias, schematic).
- **Code step over 1.4 % under mismatch.** The nominal step was 1/72.5 = 1.379 %, and unit mismatch adds about 0.09 % sigma at the MSB transition, so 5 mismatch samples at tt gave 1.43 to 1.50 %. First attempt: 58 fixed units and 1.2 x 28 um units (four times the area), 29 of 50 samples over 1.4 %, largest 1.54 %. Second: 0.6 x 56 um units, so V_ov doubles and gm/I halves at the same area, 17 of 50 over. Third: 0.85 x 79 um units, 9 of 50 over, largest 1.43 % (idac bench, 50 samples at tt each, schematic). More fixed units would leave the process extremes outside the code range. Fix, later: one schematic instance per drawn unit and 2.5 x 200 um units (next entries), largest step 1.391 % over 50 samples (make mc's idac run, commit 5c01125*).
- **The merged mirror schematic hid a third of the unit error.** Each code group was one multi-finger device, but the kit draws its width error once per instance, so the idac bench drew fewer errors than the 345 drawn units hold. With one schematic instance per drawn unit (dummies included), the 0.85 x 79 um unit gave a largest step of 1.448 %, with 15 of 50 samples over 1.4 % (`signoff sim sweeps/mc.toml idac --corner tt --samples 50 -j 2`, schematic, 2ddb9a4 with its schematic split into units). The merged schematic had shown 1.433 % and 9 of 50. Fix: the schematic keeps one instance per drawn unit, and the unit grows.
- **2 x 200 um units left 0.003 % of step margin.** At 400 um2 (sigma of one unit about 0.19 %) the largest step over the same 50 samples was 1.397 %, none over 1.4 % (same command, schematic, 2 x 200 um units on abd824e). That margin is smaller than the spread between seed sets, so we kept 2.5 x 200 um (500 um2, about 0.17 %), which gives 1.391 %, none over 1.4 % (same command, abd824e). The cost is 307 pF on ipf against 43 pF before (AC admittance of ipf at 1 MHz, tt, schematic).
- **Thick oxide between unit rows under its spacing rule.** At the 4.8 um row pitch of the 2.5 um units, the thick oxide that Magic writes around each unit (in the unit's own cell) and around each row tap (in the parent) left 0.21 um gaps, and KLayout flagged 68 TGO.e errors. Fix: the GDS gets one thick-oxide rectangle over the whole unit array after Magic writes it (idac::add_oxide), which holds only hv devices and their taps. DRC is clean (`signoff run signoff/tq_core.toml --only drc,lvs`, abd824e).
- **The larger mirror slows start-up.** tq_bias charges ipf with its 5 uA output alone, so 307 pF takes about 72 us to slew to its 1.18 V. In a transient of tq_bias and tq_idac after an en edge, I_F reached 95 % of its final value in 88.5 us at tt and 101.7 us at slow_cold, against 13.7 and 16.8 us with the 0.85 x 79 um units (scratch deck, schematics). In the ring (startup bench on the extracted core of abd824e) start-up is 64.6 / 65.6 us at tt and 107.4 / 99.3 us at slow_cold (supply ramp / en edge), against 44.6 / 37.2 and 70.7 / 64.4 us before. The row (150 us) is met, with 43 us left at slow_cold.
- **Trim range centred with almost nothing to spare.** With 58 fixed units the range 89/58 = 1.534 covers a corner spread of 1.522 (closed-loop trim runs at 27 C, 3.3 V, schematic): fast_hot needs code 0.5 and slow_cold code 31.1 before centring. The ipf output went from 3.9 um to 3.91 um wide to share the margin. The spread is set by the kit's +/-10 % rppd and cap_cmim corners, which the code range of a 5-bit binary trim with steps of at most 1.4 % can only just cover.
- **I_F spreads 1.8 % sigma, more than the fast end of the trim range allows.** Over 50 mismatch samples at tt, I_F at code 16 in the ring spreads 1.79 % sigma (bias cell and mirror as schematics), and both stages move together (if1/if2 sigma 0.056 %), so nearly all of it comes from the bias cell's PTAT current, which the 9:81 delta-V_BE arrays hold near 1.6 % by hand. At fast_hot's process and passives code 0 runs at -0.18 % (codes 0 and 31 at 27 C and 3.3 V, extracted core), which leaves a part 1.19 % faster than nominal, and only 72 % of the I_F samples are inside that; at slow_cold's, code 31 at +1.17 % leaves 2.14 % and 90 % (make mc, doc/mc.md). Fix: the PTAT cell's larger arrays came back (64:256 units at a density ratio of 29 with a 2 uA long-channel mirror, next entries), merged in the nominal closed-loop runs so that the transients keep their time; the bias cell alone then spreads 0.45 % in ipf over 50 samples at tt (`signoff sim signoff/tabby_quad.toml bias --corner tt --samples 50`, schematic, commit 54a48e4), and the ring's I_F figures are in doc/mc.md.
- **16:144 delta-V_BE arrays doubled the ring transients.** 120 more npn13G2 took the osc transient from about 114 s to 227 s at tt. Fix: 9:81 arrays, 1.6 % sigma of delta V_BE by hand instead of 1.2 %. Later fix: the parallel npn13G2 units of the bias cell are merged in the nominal closed-loop runs only (tabby_quad/extracted.py, as for the drawn core), so the 64:256 arrays of the present cell cost the osc transient at tt 15,085 steps and 115.1 s of analysis time against 15,087 steps and 98.6 s with the 9:81 cell (`signoff sim signoff/tabby_quad.toml osc --corner tt`, commits de7a31a* and 2ddb9a4, the first on a loaded machine).
- **The trim range sat off centre after the bias cell changed.** With 6.23 um ipf outputs, code 0 at fast_hot ran at 0.99303 MHz and code 31 at slow_cold at 1.0045 MHz (codes at 27 C and 3.3 V, extracted core, commit 917f89c), so a part could be 1.71 % faster than the nominal ff part but only 1.44 % slower than the nominal ss part and still trim within +/-1 %. Fix: 6.24 um outputs, 0.99454 and 1.0060 MHz, margins 1.56 % and 1.59 % (`signoff sim sweeps/mc.toml codes --corner tt,slow_cold,fast_hot --samples 0 -j 3 --out build/mc/codes`, commit de7a31a*).
- **Q2 at 2 nA a unit read ipf 2 % high under the configuration's gmin.** A first cut of larger arrays (Q1 32 units at 16 uA, Q2 256 units at 0.5 uA, density ratio 256) gave 0.36 % sigma of ipf over 50 mismatch samples of the cell alone at tt (scratch op, schematic). Each Q2 unit then carried 2 nA, and the 1e-10 S gmin of the configuration's options, which ngspice puts on every junction of every instance, moved ipf by +2.2 % at tt and +3.4 % at fast_hot against ngspice's default, so the bias bench read 5.147 uA and the corner spread of ipf widened by about 2 %. Fix: Q2 at 8 nA a unit (Q1 64 units at 14.5 uA, Q2 256 units at 2 uA, density ratio 29), where the same gmin moves ipf by +0.3 % at tt, -0.1 % at slow_cold and +0.6 % at fast_hot.
- **V_BE/R loop without phase margin.** The Tian probe gave -2.4 degrees at 269 MHz at tt, because vbegate carried only device parasitics. The gear transients at 10 ns had hidden it. Fix: 1 pF cap_cmim on vbegate, 88 degrees at 4.6 MHz (loops bench, every corner).
- **Servo margin in the ring 40 to 44 degrees.** The ring's DC gain couples the two servos, and the 80 kHz input filter took 11 to 14 degrees at crossover. Fix: 250 kohm filter resistors (160 kHz), 50 to 52 degrees (servo_ring bench at tt and fast_hot).
- **idac bench lost its results.** Each op in the code loop opened a new plot and the stored values vanished. Fix: values are kept in the const plot.

## Gain stage, amplitude loop and buffers

- **Rectifier standby spread the amplitude over corners.** At 0.2 uA standby the detector sum carried a standby current that the replica did not, so the balance point spread from 94 to 107 mVpp. Fix: 0.05 uA stack current, giving 98.8 to 102.7 mVpp (agc_det, schematic).
- **Full I_G short at fast_hot.** The steering pair (W/L 0.33) was not fully on at the low clamp, so ig_full was 7 % below its PTAT target. Fix: W/L 0.5 steering pair and L = 8 um copy mirrors, 2.75 against 2.8 uA.
- **Amplitude loop too slow.** A 0.5 uA OTA into 10 pF and 470 kohm overshot to 1.8x at tt and did not pull a 121 mVpp amplitude down within 70 us at slow_cold. Fix: 2 uA OTA, filter 220 kohm + 6 pF with 0.6 pF, giving 1.24x overshoot and about 25 us settling in a closed-loop scratch run.
- **Gain-stage offset gave second harmonic.** Two npn a side and 4/1 um PMOS followers gave about 4 mV offset sigma and up to 0.82 % THD, which the servo cannot remove because it comes from inside the stage. Fix: four npn a side and 16/4 um followers, at most 0.33 % in five mismatch samples.
- **Gain pair at 0.337 V V_CE at ss MOS, bcs passives, 105 C and 3.6 V.** The pair's V_CE is about 3 V_BE - V_GS - V_L less the signal, and slow PMOS at 105 C gives the largest V_GS with the smallest V_BE, a pairing that no locked corner makes (osc records of make crossings). Not fixed yet: no row covers it and no cost shows in THD or amplitude there, but it sits below the design's 0.35 V floor.
- **Low V_CE under the cascodes at fast_hot.** The buffer's 4 um cascodes left its followers at 0.40 V. Fix: 20 um and 16 um cascodes, 0.52 V and 0.42 V.
- **Gain bench overdrive.** The first gain bench drove 40 mVpp instead of 20 mVpp, so THD read 0.78 %. Fix: 5 mV a side, 0.19 %.
- **Detector offset about 85 nA sigma against a 1 uA peak.** A single npn13G2 a side in each transconductor (3.7 mV sigma of V_BE over 49 kohm) and 2 x 4 um copy mirrors gave 90.4 / 78.9 nA sigma on I / Q over 50 samples (agc_det at tt, schematic, commit 6b15d6b), and the rectifier turns that offset into a ripple at f that modulates I_G. Fix: eight unit npn13G2 a side, 5 x 5 um PMOS and 4 x 8 um NMOS copy mirrors, 38.3 / 32.9 nA sigma (same run at commit a40a1ef, doc/mc.md).
- **Detector arrays took the transconductor's V_CE to 0.35 V at fast_hot.** Eight units a side run at an eighth of the current each, so V_BE fell by V_T ln 8 and the emitters rose by about 70 mV at 105 C, with 3 x 6 um PMOS diodes (agc_det, 120 mVpp instance, schematic). Fix: the diodes went to 5 x 5 um (W/L 1), whose lower V_GS gives 0.42 V, as before the arrays.
- **Noise at the all-pass input 96.4 nV/rtHz against the 30 nV/rtHz stretch limit.** The GAIN2 input followers run at 2.27 uA, so their sources sit near 50 kohm, and the current noise of the follower bias and of the offset servo's undegenerated 1.5 uA sinks and sources lands there. The servo gives 40.9 % of the output noise power and the gain stage 35.8 % (make noise, .noise estimate). Not fixed: doc/noise.md estimates that 8 uA followers would take the figure to about 52 nV/rtHz, and that the rest would need the core scaled beyond the 300 uA supply current.

## Integration

- **One closed-loop transient took over 20 minutes.** The I_F mirror was written as 219 separate unit MOS and the step was capped at 5 ns, so 250 us cost about 50,000 steps at 9 to 12 ms each. Fix: units of one drain became one device of that many fingers (the kit's MOS mismatch scales with total W*L, so the draw is the same), and the closed-loop benches step at 10 ns with gear integration, since trapezoidal integration took about four times the steps on the same 60 us record (ngspice runs of the osc deck at tt, schematic).
- **Operating points failed in some mismatch samples.** The kit's npn13G2 self-heating network starts from zero current, where its temperature limiter receives NaN, and gmin and source stepping then fail (samples 8, 23 and 50 of the 50-sample ol run). Fix: every npn13G2 instance runs with selft=0. At the few microamps here a device warms by well under 1 K, so the figures move by far less than their margins. gmin is 1e-10 S and the ring benches start Newton from the tt operating point (benches/gen/op_hints.inc, a nodeset only).
- **I/Q amplitude match 0.35 dB at mean+3 sigma (limit 0.2 dB), first attempt.** The gain stage's 16 um2 I_G mirror gave about 1.3 % gain mismatch a stage. Fix: 289 um2 mirror and 123 um2 AGC outputs, which gave 0.22 dB (ol, 50 samples, schematic).
- **I/Q amplitude match 0.22 dB, second attempt.** The servo nulled the ring node pair by current into the gain stage's loads, so the gain pair carried whatever offset the all-pass stage ahead handed it (about 6 mV sigma), and its gain fell with the square of that split. Fix: the servo trims the gain stage's input followers instead (new ports adjp/adjn on tq_gain), so the pair runs balanced. Result 0.074 dB amplitude match and 0.29 degree phase error at mean+3 sigma (ol, 50 samples at tt, schematic); the whole signoff run in the README of commit fc43cce (schematic, 2026-12-23) gives 0.074 dB and 0.28 degree.
- **Some mismatch samples had no start-up margin.** The full-I_G loop gain spread by 0.5 dB sigma and one sample sat at -0.02 dB. Fix: 1.3 uA steered in the AGC, full-I_G loop gain 2.2 dB nominal and 1.13 dB at the lowest of 50 samples (ol at tt, schematic, before I_U was raised).
- **Start-up missed 150 us at tt (160 to 197 us).** The servo integrator powered up at 0 V, a full correction current off balance, and its 0.25 uA OTA slewed back for about 50 us while the DC-coupled detectors read the 40 mV ring offset as amplitude and held the gain down. Fix: the integrator capacitor hangs on the steering reference (see the servo entries). Start-up then took 31 us (ramp) and 25 us (en) at tt (startup bench, schematic, before the en case below); the whole signoff run in the README of commit fc43cce (schematic, 2026-12-23) gives 39.9 and 36.1 us.
- **Amplitude loop underdamped after an upward supply step at 105 C.** The agc bench gave decay ratios of 0.33 at ff MOS, wcs passives, 105 C and 3.0 V and 0.46 at fast_hot and 3.0 V (row 0.25), and at the first of these the start-up bench's envelope swung by up to 4.9 % under the seeded noise with a period near 11 us (39.2 and 37.0 us start-up, 188.2 us at commit 35b4790). The loop's gain near its crossover was too high for the lead of its 23 kHz zero: 1.3 times the steered current made the first case 0.57, half the OTA tail 0.25 and twice the zero capacitor 0.18 (agc bench, scratch copies). Not fixed: 64 pF in the zero branch, zero near 11 kHz, gave 0.18 and 0.32, so fast_hot at 3.0 V still missed, and start-up took 17 to 49 us longer (106.6 us at slow_cold). Halving rz as well gave 0.22 and 0.24 but let the noise wander grow, and start-up at ff, wcs, 105 C, 3.0 V took 150.7 us. Neither step reduces the noise wander, and neither was kept (32 pF, 220 kohm stand). The next step is a probe of the loop's own gain and phase. Figures in doc/crossings.md.
- **Amplitude loop margin 37 degrees at tt.** The first probe of the loop in the oscillating ring (`signoff sim signoff/tabby_quad.toml agc_loop --corner tt` on the circuit of commit 3b91f33 with 10 mV tones, extracted core and schematic blocks) crossed at 169 kHz with 37.4 degrees, where the block benches had suggested 50 to 75 kHz and about 50 degrees. Cause: the ig node of each gain stage, Xmg (17/17 um at 1.7 uA) into the gates of its 1:8 mirror (2600 um2 of gate), made a pole at 0.33 MHz that no block bench loads as the ring does (AC run of one gain stage at tt, schematic). It took about 27 degrees at the crossover. Fix: twice the gain current (2 uA fixed and 2.6 uA steered, +4.6 uA) into a 1:4 mirror at 12 um length, with Xmg kept at 288 um2 for the I/Q gain match, which moves the pole to 1.2 MHz. The probe with 3 mV tones then gives 54.0, 55.1 and 52.9 degrees at 173, 185 and 154 kHz at tt, slow_cold and fast_hot (commit d2f7fef). The agc bench reads 0 in both step directions at every corner and at fast_hot and 3.0 V, where the earlier one-way step read 0.46.
- **THD at tt rose from 0.22 to 0.41 % with the faster ig node.** The osc bench at tt gives 0.41 / 0.40 % on I / Q at commit d2f7fef against 0.22 / 0.21 % on the circuit of 3b91f33 (extracted core and schematic blocks). The rise is second harmonic alone, 0.41 / 0.39 % against 0.21 / 0.20 %, with the third harmonic at 0.06 % in both. The 0.33 MHz ig pole had been filtering the detector's ripple at f, which the gain pair turns into second harmonic, to 0.31 at 1 MHz, and the 1.2 MHz pole passes 0.77 of it. Not fixed: the row (1 %) still holds at nominal, but the detector-offset ripple of the mismatch samples will pass about twice as strongly. A pole low enough to filter that ripple costs its phase at the crossover wherever it sits (on the ig node or on the filter node), so the next step is a crossover near 60 kHz with a deliberate filter pole near 0.3 MHz.
- **The ring's second harmonic comes from the rectifier, not from an offset.** A settled osc run at tt with zero-volt probes in the four detector outputs (a scratch copy of the osc deck on the circuit of commit 165a5bf, extracted core and schematic blocks) gives each half-wave of the I rectifier 473 and 475 nA at f, but 188 degrees apart instead of 180. The diode-mirror half-wave lags the follower half-wave by about 22 ns, as expected from Xmni3 in weak inversion for most of the half-wave, loaded by the gates of its own mirror. The detector sum therefore carries 85 nA at f (6.8 % of its 1.25 uA mean) beside 148 nA at 4f (11.9 %). With the 1.2 MHz ig pole this moved each gain stage's tail current by 0.65 % at f, which gives the 0.42 % of second harmonic. A mirror standby of about 7 nA also makes the diode half-wave carry 14 nA more than the follower half-wave. Not changed in the rectifier: the loop filter now holds this ripple back (next entry), and the rectifier sizes stay as the offset record has them.
- **A 71 kHz crossover wrecked the start-up.** The OTA input pair at 8/32 um (W/L 0.25) and 2.3 pF of Cp put the crossover at 70.9 kHz with 60.1 degrees and the filter pole near 0.29 MHz (agc_loop at tt), and THD fell to 0.11 / 0.10 % (osc deck at tt with more saves). Start-up at tt then took 189.2 us (ramp) and 110.4 us (en) against 41.2 and 34.9 us (startup at tt). Two causes. Near 0.4 V of V_ov the detector, which saturates near twice its peak current, no longer drives the OTA to its full 2 uA, so the envelope overshot to 3.4 times its final value. After that, the seeded noise moved the envelope by up to 6 % because the loop gain near 60 kHz had fallen by 2.4 times. Fix: a crossover of 115 to 131 kHz (next entry). Every reduction of the crossover costs start-up in this way, so the filter pole and the crossover have to be traded together.
- **THD restored with a 125 kHz crossover and a 0.4 MHz filter pole.** The OTA input pair went from 16/10 um (W/L 1.6) to 12/14 um (W/L 0.86, 168 um2), which cuts gm by about 0.72, and Cp went from 0.6 pF to 1.5 pF (31.6 x 31.6 um, 600 um2 more cap_cmim), which puts the filter pole near 0.4 MHz. The tail-current ripple at f fell from 0.65 % to 0.29 % (osc deck at tt with more saves), and the detector-offset ripple of a mismatch sample passes through the same path with the same factor. Figures on the circuit of commit 8bcd357 (`signoff sim signoff/tabby_quad.toml BENCH --corner CORNER`, extracted core and schematic blocks), with the circuit of 165a5bf in parentheses:

| bench, figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| agc_loop, crossover | 125.0 kHz (173) | 130.6 kHz (185) | 114.9 kHz (154) |
| agc_loop, phase margin | 52.9 deg (54.0) | 55.7 deg (55.1) | 51.5 deg (52.9) |
| osc, THD I / Q | 0.218 / 0.203 % (0.42 / 0.44) | 0.266 / 0.248 % (0.50 / 0.52) | 0.187 / 0.174 % (0.35 / 0.37) |
| osc, amplitude I / Q | 97.8 / 97.9 mVpp | 100.1 / 100.1 mVpp | 97.0 / 97.1 mVpp |
| startup, ramp / en | 44.6 / 37.2 us (41.2 / 34.9) | 70.7 / 64.4 us (58.7 / 53.4) | 32.5 / 26.2 us (27.7 / 24.3) |
| agc, decay ratio up / down | 0 / 0 | 0 / 0 | 0 / 0 |

The supply current at tt is 248.9 uA. Start-up grows most at slow_cold (12 us), where the lower loop gain lets the envelope settle more slowly after its overshoot. No closed-loop mismatch sample has been run on this circuit.
- **One closed-loop mismatch sample at 1.48 % THD with the 173 kHz loop.** On the circuit of commit 165a5bf (matched buffers, detector arrays, ig pole at 1.2 MHz, crossover 173 kHz), ten closed-loop samples at tt gave THD up to 1.48 / 1.28 % (sample 8) and 0.93 % (sample 7), almost all second harmonic (`signoff sim sweeps/mc.toml osc --corner tt --samples 10 -j 3`, extracted core, run in a scratch checkout). The nominal ripple at f from the rectifier and the sample's detector offset both reached the gain stages unfiltered. Fix: the 0.4 MHz filter pole and the 125 kHz crossover above; the same ten samples then give at most 0.95 % (doc/mc.md).
- **Start-up at ff MOS, wcs passives, 105 C misses 150 us after the THD mend.** With the 125 kHz loop the start-up bench gives 167.9 / 127.7 us at 3.0 V and 189.1 / 148.9 us at 3.6 V there (make crossings' startup bench, commit 729a897), where the 173 kHz loop had not been run and the loop of commit 3126016 gave 39.2 / 37.0 and 41.3 / 31.8 us. The envelope settles within about 50 us and then wanders by up to 5 % under the seeded noise at the crossing with the least loop gain. Not fixed: a faster loop brings back the second harmonic under mismatch, and a rectifier whose half-waves match (no ripple at f to filter) is the way to both. The locked corners meet the row (70.7 us worst, slow_cold). Three loop settings are recorded here (173 kHz: THD 1.48 % in one mismatch sample; 71 kHz: start-up 189.2 us at tt; 125 kHz, kept), and the crossing's start-up stays on signoff/pending with 189.1 us, the kept setting's figure; the other two were not run at that crossing.
- **An ol mismatch sample seeded code 31 instead of 15.** Sample 3 of the closed-loop run on the circuit of 729a897 without start values: gmin and source stepping of the ol seed deck failed, the transient fallback settled a wrong state, and its f180 of 0.734 MHz seeded code 31 (1.204 MHz closed loop, scratch run). Fix: the ol deck starts Newton from the tt operating point (benches/gen/op_hints.inc), which converged that sample through dynamic gmin stepping, and both the ol row and the closed-loop benches' seed refuse a log that shows a transient operating point.
- **The agc bench missed half of the loop's behaviour.** It stepped the supply one way only, down by 0.3 V or up where that left the range, so at fast_hot the step started from 3.6 V and read 0 while the crossings at 105 C and 3.0 V read 0.33 and 0.46. Fix: the bench steps up from 3.0 V and down from 3.6 V to the corner's supply, and the row takes the worse. A later excursion under 0.5 % of the amplitude counts as none, because the first version of the two-way bench read 0.02 and 0.05 at tt from second lobes of 0.15 and 0.33 mVpp (agc at tt, commit 3b91f33).
- **Start-up figure ruled by noise, not settling.** The seeded noise moved single-cycle amplitudes by about 4 %, so a max - min envelope left the 5 % band late in the record. Fix: the envelope is the least-squares fundamental of each cycle, averaged over five cycles.
- **The en case had no operating point at slow_cold.** With en low at a steady supply every current is off and the high-impedance nodes float, so gmin and source stepping failed. Fix: both cases start from the all-zero state and ramp vdd; in the en case en rises 30 us into a steady supply.
- **Amplitude loop rang after a supply step (decay ratio 0.36 at tt, then 0.30 at fast_hot).** The loop filter's zero sat at 120 kHz, above the crossover. Fix: 20 pF and then 32 pF in the zero branch, zero near 23 kHz; decay ratios 0, 0 and 0.10 at tt, slow_cold and fast_hot (agc bench, schematic); 0.09, 0 and 0.15 in the whole signoff run in the README of commit fc43cce (schematic, 2026-12-23), after I_U was raised.
- **The extracted core made a settled osc run 3.6 times slower.** Magic's netlist of the drawn core holds every mirror unit as its own device and every dummy, 525 devices against about 110 in the schematic, so the same 15,068 steps took 412 s of transient analysis instead of 114 s (osc at tt, extracted core, full extraction). Fix: the closed-loop command benches take the extraction with the parallel units of one drain merged (m = N, mean junction figures, so the same junction area) and the shorted dummies dropped, and every net and capacitor stays. That run took 232 s with the same figures to the printed digit (phase error -0.0296 deg, 97.85 mVpp). The rest of the cost is the larger bias cell and the start of the record, not the layout: the first 20 us of the same deck took 32 s on the schematic core and 34 s on the merged extraction.
- **The merged extraction overstated the I/Q phase spread.** With the merged netlist given to signoff for every bench, the 50-sample ol run at tt gave a phase error of -0.455 to +0.442 deg at mean -/+ 3 sigma (sigma 0.149 deg), against 0.085 deg sigma for the core alone on Magic's netlist. Cause: the kit draws a width error of 3 nm per instance, so a group merged into m = 58 units took 0.35 % of current error where 58 separate units average it to 0.05 %, about 0.12 deg of phase-error sigma. Fix: signoff simulates Magic's netlist, and only the nominal closed-loop command benches merge, never a run with mismatch models.
- **Mismatch samples of the ring lost their operating point on the extracted core.** Sample 30 of the 50-sample ol run at tt hung in source stepping after "The temperature limiting function received NaN", the failure that selft=0 had cured on the schematic: Magic's netlist keeps no instance parameter, so every drawn npn13G2 ran with the kit's default selft=1. Fix: `make extracted` writes Magic's netlist with selft=0 added to each npn13G2 and nothing else changed, and signoff simulates that file (its `extracted` key), after checking it against the schematic and Magic's capacitance.
- **slow_cold could not trim on the extracted core.** The drawn core's capacitance slowed the ring by about 2 % (open-loop f180 at code 16 and tt: 1.0034 MHz extracted, 1.0235 MHz schematic), and the schematic left under a tenth of a code at slow_cold, so code 31 gave -1.55 % there (trim at slow_cold, extracted core, commit 35b4790). Fix: the five ipf output units of tq_bias went from 3.91 to 4.03 um, about 3 % more I_F. Trim then gives code 14 at -0.17 % (tt), code 30 at +0.09 % (slow_cold) and code 0 at -0.18 % (fast_hot), from `signoff sim signoff/tabby_quad.toml trim --corner tt,slow_cold,fast_hot` on the extracted core. That leaves a part about 2.2 % slower or 1.2 % faster than nominal still trimmable at the two extremes.
- **The 50-sample ol run took 53 CPU-minutes on the extracted core.** Each sample's three operating points went through dynamic gmin stepping from the tt nodesets, about 27 s each, where Newton from no nodeset converged in 8 s. Fix: the ol deck takes no nodesets. The same 50 samples gave the same figures to the printed digit in 31 CPU-minutes (ol at tt, extracted core).
- **One of ten closed-loop mismatch samples misses THD.** Sample 8 of the osc bench under mismatch gave 1.04 / 1.11 % THD on I / Q and +0.313 deg of phase error, and the ten samples spread 0.164 deg sigma in phase error, about twice the ol bench's open-loop spread (osc, 10 samples at tt, extracted core, make mc). Mean THD is 0.45 to 0.52 % against 0.22 % nominal. Not fixed, and the cause is not isolated: the servos null the ring node pairs, so the next step is to find which device's offset in sample 8 is left in the gain pairs or the detector (mc_closed_loop).
- **gain_ac bench broke when tq_gain gained adjp/adjn.** Its two instances kept the old port list, and CI did not show it because no row runs that bench. Found in the crossings run. Fix: the instances name their own follower-source nodes.
- **A whole CI run lost ol's sample 23 to a transient operating point.** Once the mirror's schematic and drawing held one instance per unit, Magic's net names in the drawn core changed, and 19 of the ol deck's start values named nets that no longer exist, so Newton, gmin and source stepping failed and ngspice's 10 us transient fallback failed too (whole CI run of a70698e, 1841 s). Fix: `make hints` rewrote the start values, and the same sample converged (ol, 24 samples at tt, commit 3c16da8).
- **if_spread's closed ring missed its operating point in a third of the mismatch samples after the bias arrays grew.** With 320 npn13G2 in the bias cell, Newton, gmin and source stepping failed at one code or another in 21 of 50 samples at tt without start values (commit 54a48e4) and in 6 of the first 13 with the ring's start values (commit de7a31a*), and which samples failed changed with every setting tried in scratch copies of the deck (the KLU solver, gmin 1e-12 S, no initial Newton iteration). Fix: the bench opens the ring's DC loop and holds each ring node at the ring's balanced tt level through 1 kohm, with every block in place. The held ring gives the I_F of the closed ring: samples 2, 4 and 7, solved closed in scratch runs, read 14.9865, 14.9217 and 14.8654 uA at code 16 closed and 14.9865, 14.9216 and 14.8653 uA held (`signoff sim sweeps/mc.toml if_spread --corner tt --samples 16`), and all 16 samples converged.
- **The ol deck missed the ring's operating point in about one mismatch sample in twenty after the bias arrays grew.** Op-only copies of the ol deck over the same seeds (scratch, extracted core, commit de7a31a*) missed it in 2 of 32 samples at the deck's gmin of 1e-12 S (samples 2 and 21), in 1 of 14 at 1e-10 S, in 5 of 13 without start values, in 8 of 50 without the first Newton iteration, and in 5 of 17 with gshunt 1e-12 S, each time in other samples; the transient fallback then failed or ran for minutes, and a whole CI run lost its verdict to one such sample. A retry inside the deck does not serve, because signoff voids a run whose log holds an ngspice error even when a later analysis solved it. Fix: ol runs as a command (`python3 -m tabby_quad.ring ol`) that runs the same deck with the transient fallback off and, where the operating point is missed, runs it again from the start at 1e-10 S and then 1e-11 S, keeping each missed try's deck and log beside the run and printing the gmin that solved it (op_gmin). Sample 2 solved at the second try in `signoff sim signoff/tabby_quad.toml ol --corner tt --samples 3` (commit 5c01125* with the command). The whole 50-sample run at tt on the circuit with the 64:256 bias cell and the per-unit mirror (`signoff sim signoff/tabby_quad.toml ol --corner tt -j 8`, commit 3446a47, 10.5 minutes, 66 CPU-minutes) missed it in 10 of 50 samples at 1e-12 S, every one solved at 1e-10 S, and a copy at 1e-10 S alone missed sample 1; the chain now goes on to 3e-11 and 3e-10 S, five tries in all. A copy without start values ran twice as fast a sample (34 against 62 s) but missed 5 of the first 41 and one sample ran over 9 minutes without an end, so the start values stay.
- **The ol deck solved three operating points a sample.** An op for the supply current, which no row reads, came ahead of the two ac runs, each of which solves its own, so with mismatch models a sample took about 60 s where its two ac sweeps take about 40 s. Fix: the deck runs no separate op.
- **A whole CI run took 41 minutes on the circuit with the 64:256 bias cell and the per-unit mirror.** In the whole `.ci/run` of 18e4745 (tq_core and tabby_quad side by side, pytest beside them, a quiet machine) the ngspice runs of tabby_quad added up to about 255 minutes of one core, most of them in the 50 ol samples (76 minutes) and drift's twelve runs (61 minutes), each of which repeats the trim search; the ol samples solve two operating points each at about 17 s, and 10 of 50 missed it at the first gmin. Fix: the configurations' options select KLU, ngspice's sparse solver for large circuits. On one ol sample it gave the same figures to eight digits in 26 s against 44 s, on a closed-loop drift run the same 10,028 steps and frequency to nine digits in 52 s against 64 s, and the whole CI run of 3aa7f69 took 27.1 minutes. Shortening the closed-loop frequency runs from 100 to 80 us, tried too, moved the frequency at slow_cold, -40 C and 3.0 V by -0.022 % while the amplitude was still settling, and was not taken.
- **KLU failed two decks.** ngspice runs no noise analysis with KLU ("Noise simulation is not (yet) supported"), and the bias deck met a singular matrix in its operating point at slow_cold and fell back to a transient one that failed (whole CI run of 3aa7f69). Fix: both decks select the Sparse solver for themselves (`.option sparse`); the noise bench then read 95.20 nV/rtHz against 95.19 before, and the bias bench met its rows at the three locked corners and the ten crossings (`signoff sim ... bias`, schematic).
- **KLU missed mismatch operating points in make mc.** With KLU in sweeps/mc.toml, the operating point failed on a singular matrix in 5 of 50 if_spread samples and 4 of 50 offset_op samples (make mc at 8cf3e5d; if_spread on the schematics, offset_op on the extracted core), where the records before KLU had every sample; the kit's own spinit notes that KLU does not yet work for every simulation. A scratch ngspice run of if_spread sample 21's deck with `sparse` in place of `klu` solved it in 30 s (I_F 14.87 uA at code 16). Fix: sweeps/mc.toml keeps the Sparse solver, since its runs are outside CI; make mc at 91333bd then solved all 50 samples of both runs. In make model's 50-sample run of signoff/tabby_quad.toml at the same commit, gain_ac's sample 11 failed alike, and a scratch run of its deck with Sparse solved it in 23 s, so benches/gain_ac.sp selects Sparse for itself as the bias and noise decks do; make model at a908c2c then solved all 50 gain_ac samples. The CI configuration keeps KLU elsewhere, where the ol bench retries a missed sample at four more gmin values.
- **KLU failed the second ring's closed loop.** With KLU in signoff/tq_wide.toml, 11 of 23 rows gave no value: the osc and agc runs at n = 2 and slow_cold, the agc run at n = 15 and tt, the amplitude-loop probe at n = 2, and the n = 8 trim and model runs ended on singular matrices in their operating point or first time steps (make wide-signoff at 8cf3e5d, extracted core and schematic blocks). Fix: signoff/tq_wide.toml and sweeps/wide.toml keep the Sparse solver; make wide-signoff at 44da69a then gave every row a value (22 of 23 met, startup_ramp_n15 on pending); the second ring's configuration is outside make test, so its time does not count against the whole CI run.
- **The planted offsets fell short of 3 sigma.** They were sized on the node pair offsets of the circuit of 3773cb7 (64.2 / 67.3 mV at 3 sigma); on the present circuit make mc's offset_op run at 91333bd gives 77.1 / 67.1 mV, so the 65.1 mV planted on a - b was 0.84 of 3 sigma (extracted core, ring without servos). Fix: the rppd went from 780 / 2736 um to 687 / 3517 um (benches/planted_offsets.sp, 93b7b62), which plant 77.9 / 68.1 mV; start-up with them takes 145.2 / 126.7 us against 150 (make mc's startup_offset run), where the old plants on the old circuit took 29.1 / 23.7 us (pending startup_margin).
- **The closed loop under mismatch misses at slow_cold.** In make mc at 91333bd (extracted core, schematic blocks), slow_cold sample 5 reads 1.018 % THD on I against the 1 % row, samples 1 and 2 gave no steady sine in the osc bench's 100 us record, and tt samples 3 and 7 failed their operating point. Cause: not established; the nominal start-up at slow_cold (104.7 us from the supply ramp) is longer than the record, and the osc command has no second gmin try. Fix: none yet; no attempt has been made, and the row stays open on pending (mc_records).

## Measurement code

- **The servo bench printed preset figures.** decay 1, settle 200 us, fu 0 and pm 0 stood when a search failed, and decay 0 stood when the crossing search found nothing. Fix: a failed search ends the run, a decay of 0 needs a settled record with no crossing, and a latched pair leaves decay and fu out so that the residual still shows the latch (servo bench at tt, and the servo_polarity fault, -373 mV).
- **The raw reader could loop on a header cut inside its variable list.** Fix: a cut header, an unparsed header line, a misnumbered variable or point and an empty record raise (tests/cases).
- **The V_CE probe could drop devices.** A device behind a `$` comment and instances of unknown subcircuits were skipped. Fix: ngspice's comment rules, an error on unknown subcircuits, and a check against an independent npn13G2 count.
- **Closed-loop rows ran at code 16.** At slow_cold the ring ran near 0.85 MHz and at fast_hot near 1.25 MHz. Fix: osc, startup and agc seed their code from the open-loop run at 27 C and 3.3 V of their process.
- **Start-up noise sized from a stale 74 nV/rtHz.** Fix: sized in the deck from its own param (96.5 nV/rtHz, 36.5 nA sigma), and the bench shows the ring is off before en rises (0.38 mVpp against 98.3 at tt).
- **The I_F bench read 14.34 uA at code 31, below code 16.** Stepping from code 16 to code 31 in one deck, Newton, gmin and source stepping all failed at code 31, and ngspice's fallback transient operating point settled the ring in a wrong state without an error. Fix: each code starts its operating point afresh (alterparam and reset), giving 17.91 uA, and the bench's post fails a run whose log shows the transient fallback or fewer than three solved operating points (if_spread at tt, schematic).
- **The model command broke after the bench changes.** It stopped with "the gain stage's phase is not a plain delay" (whole CI run of commit 5cd54ec). Cause: the gain stage's phase in the ring is a flat -1.5 degrees plus a delay (-2.4 degrees at 0.5 MHz, -4.4 degrees at 1.7 MHz at tt), and the model fitted a pure delay to stage 1 alone. Fix: each stage's gain stage is fitted as a flat phase plus a delay, both stages from the ol bench, and the fitted stages must give the ol bench's own f180 within 0.2 % (model_freq +0.30, +0.60 and +0.23 % at tt, slow_cold and fast_hot, make model).
- **The PTAT loop probe opened half of the bias mirror.** When Xm2 grew from two to four devices, loops.py still named Xm2a and Xm2b, so the probe opened half of the loop and read 17.8 dB of gain margin at tt instead of 12.8 dB. Fix: the probe names all four, and a test checks that each bias probe opens every device of its loop in spice/tq_bias.spice.

## Output buffers

- **The buffers doubled the closed-loop phase-error spread.** Each follower lags about 3.7 degrees into 2 pF at 5 uA, so the phase at a pin pair moves 0.037 degrees for 1 % of its sink current. Separate bias diodes fed from separate 2u/4u mirrors and 10u/4u sinks left about 3 % sigma between the I and Q currents, about 0.11 degrees sigma at the pins (make mc, 10 closed-loop samples, 0.164 degrees sigma against 0.082 at the ring nodes). Fix: both followers sit in one tq_buf on one sink diode, so the diode and the bias mirrors move I and Q alike, and each sink is three 2u/12u units at 6 uA. Over 50 samples the pins now differ from the ring nodes by 0.014 degrees sigma (ol at tt, extracted core with schematic blocks, commit 758868f).
- **ol sample 39 had no operating point after the buffer change.** Dynamic gmin stepping, true gmin stepping, source stepping and the transient fallback all failed at the configuration's gmin of 1e-10 S. The same sample converged with the buffer sinks' mismatch turned off and with the former buffers, so the failure sits on a knife edge rather than in one device. Fix: the ol deck sets gmin back to ngspice's 1e-12 S. All 50 samples converge, and the ring-node figures are those of the earlier run to the printed digit (-0.267 to +0.226 degrees, commit 758868f).
- **The buffer bench read 0.2 % THD on a clean Q output.** Its window held both end points of ten cycles, so a signal that is not zero at the ends leaked into every harmonic. The I output escaped only because it starts at a zero crossing. Fix: the window leaves the last point out, giving 0.0012 % on both outputs at tt (buf_ac, schematic).

## Second ring

- **n = 8 found no operating point.** The servo tails' low groups went through two PMOS switches in series, one for their bit and one for c3. At n = 8 both were off, so the node between them floated, and gmin and source stepping both failed (n = 2 and n = 15 happened to solve). One switch a group, gated by a NAND of its bit and c3, leaves no node between two off switches.
- **The second ring drew 305 uA at n = 15.** The coarse turn-round took ipf/4 and each servo kept the 1 MHz servo's 2 uA diode branch and 1.5 uA reference. An ipf/8 turn-round and the servo's pb and ref branches at a quarter and a third of their current, at the same densities, brought n = 15 to 299.1 uA at code 16 and 297.1 uA at the trim code (signoff sim osc_n15 at tt, 6ea6d00*).
- **The amplitude loop had 37.7 degrees of margin at n = 15.** With gm Rz constant the crossover followed f to 186 kHz, while the gain stages' ig pole and the detector pole stay near 1.2 MHz. Three OTA tail settings above n = 8 (signoff sim agc_loop_n15 at tt): a step of 0.25 uA (n proportional) 37.7 degrees at 186 kHz, 0.125 uA 42.9 degrees at 164 kHz, 62.5 nA 46.3 degrees at 151 kHz, which stands. Start-up from the supply ramp at n = 15 went 188.0, 189.6 and 167.9 periods over the same three, still above 150 (pending).
