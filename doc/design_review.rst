Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked cases by hand and simulated nothing. Each finding below has the case that failed, its severity (S serious, M minor), the fix now in the design, and the bench or run that covers it. A second review of the plan added R1 and R2.

.. list-table::
   :header-rows: 1
   :widths: 6 34 4 30 26

   * - id
     - failing case
     - sev
     - fix
     - covered by
   * - S1
     - At 100 mVpp the Q1/Q2 low-pass runs large-signal (x near 1 at 27 C, 1.23 at -40 C): 4 to 9 % HD3 a stage, a ring frequency 0.73 to 0.87 of the small-signal f0 and a stage gain of 0.85 at -40 C.
     - S
     - A 1:5 rppd attenuator ahead of each all-pass stage, so Q1/Q2 see 20 mVpp. The gain stages make up the factor 5.
     - osc (thd_pct, amp_mvpp at every corner), drift, trim
   * - S2
     - The DC-coupled ring has a DC loop gain near -1, so every offset reaches the Q1/Q2 bases. With 5 to 8 mV a stage the phase error reaches 0.32 degree sigma.
     - S
     - A DC servo per stage (tq_servo) nulls the ring node pair ahead of each stage, leaving only the Q1/Q2 split. It acts on the input followers of the gain stage that drives the pair, so that gain pair runs balanced too.
     - ol over 50 mismatch samples (phase_err_mc); make mc runs the ring wired without servos over 10 samples (doc/mc.md: one does not oscillate, seven exceed 1 % THD)
   * - S3
     - Collectors facing vdd reach 1.9 to 2.8 V V_CE, above the 1.5 V limit, and the model's avalanche moves the PTAT ratio with vdd.
     - S
     - An hv NMOS cascode on every collector that would face vdd.
     - osc (vce_max_v at every corner); bias (vce_max_v)
   * - S4
     - At loop gain 1.3 the envelope outruns a 20 kHz amplitude loop, overshoots to about 0.75 Vpp and winds the filter up at the OTA rail. A weak-inversion OTA slews too slowly for the 150 us start-up.
     - S
     - Full-I_G loop gain 1.15 to 1.25, crossover near 50 kHz with a zero and a pole near 300 kHz, the filter node clamped and reset by en, the OTA in strong inversion.
     - startup (both cases), agc (decay_ratio), osc (vce_max_v)
   * - S5
     - A plain emitter-coupled rectifier gives about 5 mV of full scale, so instance mismatch moves the amplitude by 25 to 30 % sigma.
     - S
     - A degenerated npn transconductor ahead of a full-wave current rectifier.
     - amplitude at every corner; make mc's 10 closed-loop samples at tt (doc/mc.md), one THD miss pending (mc_closed_loop)
   * - S6
     - The fast corner trims near code 1, where half an LSB is 0.86 %, which leaves no room for the open-loop to closed-loop offset.
     - S
     - The code is picked on closed-loop frequency: an open-loop seed, then closed-loop runs of that code and its neighbour.
     - trim (freq_err_pct at every corner)
   * - M1
     - A dV/dt start-up stays off when en rises at a steady vdd, and an operating point can converge to zero current.
     - M
     - Static start-up, an en case in the start-up bench, and no figure from a bench whose bias is below 90 % of its final value at t = 0.
     - startup (en rising 30 us into a steady supply), bias (startup_en_us), osc (no figure when the supply current at t = 0 is below 90 % of its final value)
   * - M2
     - A PTAT load current moved V_L from 0.35 V to 0.57 V over temperature.
     - M
     - The gain stage's load current is ZTAT.
     - gain_ac (vl_v)
   * - M3
     - A small shared load diode leaves the Q3/Q4 tail 0.20 V at slow_cold.
     - M
     - The load diode runs at the stage's current density.
     - osc at slow_cold (vce_max_v, amp_mvpp)
   * - M4
     - The 13 % ripple of abs(I) + abs(Q) at 4 f passes a bare zero at the proportional gain.
     - M
     - A pole near 300 kHz in the amplitude loop filter.
     - osc (thd_pct)
   * - M5
     - Switching the MSB group's gates onto the mirror line dips I_F to 20 % for 0.2 us.
     - M
     - Gates always biased, drains steered between output and vdd.
     - idac (step_pct); tq_idac netlist
   * - M6
     - A 1:8 pair of single instances gives 5.1 % sigma of delta V_BE, beyond the trim margin.
     - M
     - Unit arrays with sigma at most 2.5 %.
     - make model (trim share at each corner, doc/model.md); fast_hot short, pending trim_yield
   * - M7
     - The gain stage's loads alone put 30 to 39 nV/rtHz at the all-pass input.
     - M
     - The attenuator divides them by 5.
     - noise (stretch, .noise estimate)
   * - M8
     - The rows imply about 27 closed-loop transients of 50,000 steps or more, at an unknown cost a step.
     - M
     - Step budgets per bench, frequency runs of 100 us from near the working point, and one timed osc run.
     - README (run time of osc at tt and of the whole signoff run)
   * - R1
     - A servo with cp and cn swapped is unstable with a 50 to 160 us time constant, yet its operating point still solves with the offset nulled, so short settled benches do not show it.
     - S
     - A closed-loop servo bench around a real gain stage with an offset current step, held to a decay ratio of at most 0.25 and a unity-gain frequency of at least 8 kHz at every corner, as rows of the project's own configuration.
     - servo (servo_stability, servo_bandwidth)
   * - R2
     - A 1 kHz servo leaves about 44 % of a 2 sigma offset at 150 us, which the DC-coupled detectors read as signal, so the amplitude sits 11 % low.
     - S
     - The servo loop crosses over at about 20 kHz at tt (servo bench), and it powers up balanced because its integrator hangs on its own steering reference.
     - servo (servo_bandwidth); make mc's start-up with a planted 3 sigma offset in each stage (29.1 / 23.7 us, doc/mc.md)
   * - R3
     - The code range 88/57 covered a corner spread near 1.52 with 1.4 % to spare, fast_hot trimmed at code 0, and the 4:36 delta-V_BE arrays alone gave 2.4 % sigma of I_F.
     - S
     - 9:81 delta-V_BE arrays (1.6 % sigma by hand), PTAT core mirror and ipf output at four times the area of the other outputs, and the trim range centred by the ipf output's width (3.91 um against 4 um). The range still covers the spread with little to spare: after centring the trim runs put fast_hot near half a code inside the range and slow_cold at its edge, so the share of parts that trim at the extremes is small. The 16:144 arrays that were tried first doubled the time of every ring transient.
     - trim (freq_trimmed at every corner); make mc (I_F spread, margins at codes 0 and 31) and make model (trim share), fast_hot short, pending trim_yield
   * - R4
     - The nominal step 1.379 % left 0.02 % for mismatch, while the MSB transition sums 31 unit errors.
     - S
     - 58 fixed units (nominal step 1.361 %, range +/-21.1 %) and 0.85 x 79 um units at V_ov near 0.6 V, which cut the step's sigma from 0.036 % to 0.015 % (50 idac samples at tt each). Still 9 of 50 samples step by more than 1.4 % (largest 1.43 %). More fixed units would leave the corners outside the range, so the step under mismatch stays open.
     - trim_step (nominal); make mc's 50 samples (largest step 1.433 %, doc/mc.md), pending (trim_step_mismatch)
   * - R5
     - osc, startup and agc ran at code 16, so their rows were judged at 0.85 MHz (slow_cold) and 1.25 MHz (fast_hot).
     - M
     - Each of them is a command bench that seeds its code from the open-loop run at 27 C and 3.3 V of its own process, then runs its deck at the corner's temperature and supply.
     - osc, startup, agc at every corner (code printed)
   * - R6
     - In the ring the DC ring gain couples the two servos, which the lone servo bench does not see.
     - S
     - A ring-level AC probe of each servo's output pair (differential Tian injection, both servos and the ring in place, code 16). It gave 43.7 and 40.1 degrees at tt and fast_hot, so the servo's input filter moved from 80 kHz to 160 kHz (250 kohm), which gives 52.4 degrees at 15.4 kHz (tt) and 50.2 degrees at 21.3 kHz (fast_hot).
     - servo_ring (servo_ring_margin, servo_ring_bandwidth at every corner); make mc's start-up with planted offsets (doc/mc.md)
   * - R7
     - The V_BE/R loop of the bias cell had only parasitics on vbegate.
     - S
     - A Tian probe on each local loop of the bias cell. The V_BE/R loop measured -2.4 degrees at 269 MHz (tt), so it was unstable; a 1 pF MIM on vbegate gives 88 degrees at 4.6 MHz. The delta-V_BE loop is positive feedback with a gain of 0.32, a 10 dB small-gain margin. The AGC and servo OTAs have no loop of their own: theirs close through the ring (agc_stability, servo_ring).
     - loops (bias_vbe_margin, bias_ptat_margin at every corner)
   * - R8
     - The output buffers add phase error that no row saw: each follower lags about 3.7 degrees into 2 pF at 5 uA, so 1 % of sink-current difference between the I and Q buffers is 0.037 degree at the pins, and separate bias diodes with small sinks gave about 3 % sigma.
     - S
     - One tq_buf holds the I and Q followers on one sink diode fed by ibo1 and ibo2 together, with three 2u/12u sink units a follower at 6 uA (about 0.35 % sigma a sink by hand). The ol bench saves the pins and prints the pin-referred figures, and a bench of its own gives the phase error per percent of load difference between the I and Q pins.
     - ol (phase_err_pin_mc, 50 samples at tt, -0.259 to +0.220 degree); load_skew (pin_load_skew at every corner, at most 0.038 degree per %); make mc's closed-loop samples (0.098 degree sigma at tt, doc/mc.md)
   * - R9
     - Detector offset (single Qti/Qtq devices, 2u/4u mirrors, about 85 nA against the 1 uA peak) modulates I_G at f and raised HD2 under mismatch.
     - S
     - Eight unit npn13G2 a side in each transconductor pair, 5u/5u PMOS and 4u/8u NMOS copy mirrors; the 1.2 MHz pole of the detector sum stays. agc_det prints each detector's offset current.
     - agc_det (offset_i_na, offset_q_na: 38.3 / 32.9 nA sigma over 50 samples at tt, doc/mc.md); make mc's closed-loop samples, 10 at tt and 5 at each extreme, THD at most 0.95 % (doc/mc.md)
   * - R10
     - The ig node of each gain stage put a pole near 0.33 MHz into the amplitude loop, which measured 37 degrees at a 169 kHz crossover at tt once probed, and the agc bench stepped the supply one way only.
     - S
     - A transient probe of the loop in the oscillating ring (six tones into the filter node, sine fit, at least ten periods a tone). The ig current doubled into a 1:4 mirror of the same gate area, which moves the ig pole to about 1.2 MHz (37 to 54 degrees at tt). That let the rectifier's ripple at f through, so the OTA's transconductance fell by about 0.72 and a 1.5 pF filter capacitor puts a pole near 0.4 MHz: 51.5 to 55.7 degrees at 115 to 131 kHz, THD 0.17 to 0.27 % at the corners and at most 0.95 % in 20 closed-loop mismatch samples. The agc bench steps the supply both ways with an absolute floor beside the ripple floor, for the first excursion as for the later ones. Start-up at ff MOS, wcs passives and 105 C misses 150 us at the crossings (pending).
     - agc_loop (agc_loop_margin at every corner); agc (agc_stability, both steps, at every corner); make crossings' startup, agc and osc at all ten crossings (doc/crossings.md, pending crossings)
   * - R11
     - The trim's mismatch records are optimistic (the schematic merges each code group of the mirror into one device) and the share of parts that trim at the process extremes is short.
     - S
     - The mirror's schematic holds one instance per drawn unit, dummies included, and the units grew to 2.5 x 200 um (largest step 1.391 %, 0 of 50 samples over 1.4 %; the core grew from 2.21e5 to 6.34e5 um2). The bias cell's delta-V_BE arrays went to 64:256 units at a density ratio of 29 with a 2 uA long-channel mirror, merged in nominal closed-loop runs only: I_F spreads 0.464 % against 1.79 %. The ipf outputs (6.24 um) centre the range, 1.55 % and 1.59 % of margin at fast_hot and slow_cold, and every one of the 50 I_F samples trims at both. The larger arrays made some mismatch samples miss their operating point, so if_spread holds the ring nodes and the ol bench retries a missed sample at another gmin.
     - make mc's idac and if_spread run (`signoff sim sweeps/mc.toml idac if_spread --corner tt --samples 50`) and codes run (`signoff sim sweeps/mc.toml codes --corner tt,slow_cold,fast_hot --samples 0`), both in make mc at 91333bd, doc/mc.md; make model's trim yield (started at a908c2c, doc/model.md); tq_core's DRC and LVS and the ol bench's gmin tries in the whole CI run of 8cf3e5d
   * - R12
     - Measurement code, configuration and documents: a pending row that blamed signoff for what its help documents, merge-conflict markers in the README, a Tian formula tested only against itself, I_F written as I_U (57 + code), the model's tt mismatch applied at every corner without saying so, the workplace's Python in the Makefile, a datasheet stamped with HEAD, and documents citing older runs.
     - M
     - The crossings run from sweeps/crossings.toml alone, whose rows hold there; the README's Use block is whole; the Tian formulas are tested on raw records of a known loop, with a reversed injection and swapped probe nodes; I_F = I_U (58 + code); doc/model.md and the datasheet say that the yields draw the tt spread; the Makefile's own Python builds and renders the layout, and .ci/run installs klayout; make datasheet needs RUN_COMMIT; each document names its run.
     - tests/test_tian.py and tests/test_mc.py; make crossings (one configuration); make datasheet (refuses to run without RUN_COMMIT; regenerated from the whole CI run of 8cf3e5d, make model and make wide-model)
   * - R13
     - No supply ramp was named (1 us lifts gain-pair V_CE above 1.5 V), nor that frequency settles after amplitude.
     - M
     - Datasheet names the 10 us ramp and when to read frequency.
     - startup (10 us ramp); no bench runs 1 us
   * - W1
     - The amplitude loop's crossover did not move with n, and at n = 15 the zero sat under it.
     - S
     - tq_wagc switches the zero resistor as four binary-weighted rppd branches (Rz = 8 R/n) and scales the OTA's input width with n; tq_coarse scales its tail with n up to n = 8 and by a quarter step above, because the ig and detector poles stay near 1.2 MHz (37.7, 42.9 and 46.3 degrees at n = 15 for a full, half and quarter step).
     - tq_wide agc_margin_n2 and agc_margin_n15 (tt), agc_decay_n2 and agc_decay_n15 and thd_n2 and thd_n15 at every corner
   * - W2
     - Scaling the servo's single bias also scaled its correction range.
     - S
     - tq_wservo takes its OTA tail at its own port from tq_coarse, weighted min(n, 8), and keeps its correction current from tq_bias.
     - tq_wide osc and start-up rows at n = 2 and n = 15; make wide's start-up with planted offsets at n = 2 (doc/wide.md)
   * - W3
     - Run time at n = 2 would have taken CI past 50 minutes.
     - S
     - The second ring's decks count time in periods and cap the step at 1 % of a period; each start-up case is a job of its own; start-up at the extremes and the mismatch runs are in make wide.
     - the README's recorded CI time; one n = 2 osc run at tt, 15,086 steps and 129 s (README)
   * - W4
     - The gain pair's V_CE at n = 2, code 0, fast process.
     - S
     - No follower change: the row holds at 0.350 V at n = 2 and fast_hot (code 0), with no margin to spare.
     - tq_wide pair_vce_n2 and pair_vce_n15 at every corner
   * - W5
     - Supply current at n = 15.
     - S
     - The coarse units are switched off, not steered; the turn-round takes ipf/8; each second-ring servo runs its pb and ref branches at a quarter and a third of the 1 MHz servo's current.
     - tq_wide idd_n15 (tt)
