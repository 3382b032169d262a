# Model of the ring

The model (tabby_quad/model.py) describes each stage as a first-order all-pass followed by its gain stage, with a flat excess phase and a delay over the band:

    phase_k(f) = -2 atan(2 pi f tau_k) + theta_k - 2 pi f t_k

tau = 8 n_F C V_T / I_F, so tau_k at code c is tau_k(16) I_F(16) / I_F(c). The ring runs where the two stages sum to -180 degrees. The phase error is half the difference of the two stages' phases there, and the amplitude match half the difference of their gains in dB, which is how the ol bench defines both. At the working amplitude the Q1/Q2 pair compresses (tanh) and its low-pass pole moves by 1 / N(Y), with N(U) = 1 - U^2 / 4 and U the pair's swing over 2 n_F V_T.

## Parameters

Every nominal parameter comes from a block run that the model's command bench makes itself at the same corner, through signoff's header and netlist, so the core is its extraction. No nominal device constant is typed in. The mismatch is the exception: the yields of every corner draw from the spread of one 50-sample run at tt (see Yield below), since no mismatch run is made at the extremes, and the split of the all-pass stage by mechanism uses the kit's own mismatch figures for cap_cmim (1 %·um) and npn13G2 (10 % of area an instance).

| parameter | bench | how |
|---|---|---|
| tau_k and the all-pass delay, each stage | ol at code 16 | first-order all-pass fitted to (g - f) / (ring pair), within 0.5 degrees over 0.5 to 1.7 MHz |
| theta_k and the gain-stage delay, each stage | ol at code 16 | flat phase plus delay fitted to the gain stage's response, within 0.5 degrees |
| stage gain, each stage | ol at code 16 | magnitude over the band |
| attenuation | ol at code 16 | mean all-pass magnitude at 1 MHz (the 1:5 attenuator with the all-pass stage's own loss) |
| I_F of every code | idac | the 32 currents of both outputs |
| n_F V_T | npn_vt | V_BE of two npn13G2 units at 1.8 and 3.6 uA |
| ring amplitude | closed loop at code 16 | fundamental of the I ring pair over the last 25 cycles of a 100 us run |

The fitted stages must give the ol bench's own f180 within 0.2 %, or the run fails. The 32-code sweep is taken at the trim conditions (27 C, 3.3 V) with the corner's process, from a second set of block runs, and with the ring amplitude of the corner's closed-loop run, since the amplitude loop holds it.

## Results

Run: `make model`, that is a 50-sample mismatch run at tt (`signoff sim signoff/tabby_quad.toml ol idac bias apf_ac gain_ac --corner tt --samples 50 -j 3 --out build/model/mc`, started at commit a908c2c), then the model bench at each corner with MODEL_MISMATCH naming that run's spec/ folder (its records name commit 2287241, which changed the planted-offset bench and documents only), 54.2 minutes in all on a machine that carried make mc, make wide-signoff and make wide beside it. This is the present circuit: the 64:256 bias cell and the mirror with one instance per 2.5 x 200 um unit, every simulation of signoff/tabby_quad.toml on the KLU solver except the bias, noise and gain_ac decks (doc/failures.md). In the mismatch run, 8 of the 50 ol samples missed their operating point at 1e-12 S and were solved by the ol command's later tries (6 at 1e-10, 1 at 1e-11 and 1 at 3e-10 S). Source: model, with its parameters from the extracted core and the schematic blocks. The nominal figures below are the same to the printed digit as in the run started at 4797287* (* marks a commit that was not kept, doc/failures.md).

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| tau1 / tau2, small signal, code 16 | 142.9 / 143.6 ns | 170.7 / 171.3 ns | 117.7 / 118.4 ns |
| n_F V_T | 26.57 mV | 20.46 mV | 33.87 mV |
| ring amplitude, tau factor at that amplitude | 98.3 mVpp, 1.0042 | 99.0 mVpp, 1.0072 | 99.0 mVpp, 1.0026 |
| model against the closed-loop transistors, code 16 (model_freq, +/-2 %) | +0.29 % | +0.57 % | +0.23 % |
| model phase error, code 16 (model_phase_tt at tt, +/-0.3 deg) | -0.036 deg | -0.032 deg | -0.039 deg |
| sweep at 27 C, 3.3 V: code 0 / code 31 | 0.811 / 1.218 MHz | 0.672 / 1.008 MHz | 0.998 / 1.500 MHz |
| picked code, residual | 14, -0.33 % | 30, -0.23 % | 0, -0.17 % |
| largest step, share of mid code | 1.31 % | 1.31 % | 1.31 % |

## Yield

The stage parameters of each of the 50 ol samples at tt (ln tau, the excess phase and the gain of each stage at 1 MHz) are fitted as above. Their covariance gives 500 draws (seed 1), which are applied to each corner's nominal stages. Only local mismatch is drawn, since the corners carry the global process.

The trim yield draws I_F alone, from two independent parts of the same run. The bias cell's ipf spreads 0.452 % (bias bench). The mirror's own gain, I_F1 at code 16 over the current that enters its ipf input, spreads 0.041 % (idac bench, which probes that input). The idac bench feeds ipf through a 4/4 um PMOS pair of its own, which is not part of the IP, so I_F1 alone would count that pair's mismatch as the mirror's. Together that gives 0.453 % sigma of I_F, against 0.464 % for I_F in the ring in make mc's if_spread run (doc/mc.md).

| figure, 500 model samples | tt | slow_cold | fast_hot |
|---|---|---|---|
| phase error, mean / sigma | -0.034 / 0.081 deg | -0.030 / 0.081 deg | -0.037 / 0.081 deg |
| phase error, mean -/+ 3 sigma, worse side (limit 1.0, stretch 0.5) | 0.278 deg | 0.273 deg | 0.281 deg |
| amplitude match, mean / sigma | -0.008 / 0.020 dB | -0.007 / 0.020 dB | -0.008 / 0.020 dB |
| amplitude match, mean -/+ 3 sigma, worse side (limit 0.2) | 0.068 dB | 0.067 dB | 0.068 dB |
| share within the phase and amplitude limits | 100 % / 100 % | 100 % / 100 % | 100 % / 100 % |
| share of parts that trim within +/-1 % | 100 % | 100 % | 99.6 % |

The model's phase-error sigma at tt is 0.95 times that of the transistors (0.0812 against 0.0856 deg over the same 50 ol samples). The 50 ol samples are a new draw since the ring fixtures share their pin drivers and loads (benches/ring_pins.sp), which changed the order in which ngspice draws the mismatch: they spread 0.0856 deg here, as in the whole CI run of 8cf3e5d, against 0.0949 deg in the draw of the run started at 4797287* and 0.0798 deg on the circuit of 8f9c304. The block figures below did not change between those runs, so the ring's spread moved with the draw; 50 samples estimate a sigma to about +/-10 % (one standard error).

With the former 9:81 bias cell the trim share was 84.4 % at slow_cold and 80.8 % at fast_hot (make model at e384a73 on the circuit of 8f9c304, 1.79 % sigma of I_F). The share counts I_F mismatch only, as make mc's does.

## Phase error by block

The same sigma is also built up block by block, from each block bench's own 50 samples at tt and the model's sensitivity at each corner, with the two stages' blocks taken as independent:

| block | its spread over 50 samples | phase-error sigma, tt |
|---|---|---|
| all-pass stage, apf_ac schematic (its bench's tail mirror included) | 0.204 % in f90, so in tau | 0.082 deg |
| gain stage, gain_ac schematic | 0.040 deg of phase | 0.028 deg |
| I_F ratio of the two mirror outputs, idac (one instance per unit) | 0.028 % at code 16 | 0.008 deg |
| root sum of squares | | 0.087 deg |

The block sum is 1.02 times the transistors' 0.086 deg over the same 50 ol samples (0.92 times the 0.095 deg of the earlier draw, and 1.11 times the 0.080 deg on the circuit of 8f9c304 with the merged mirror schematic's 0.049 % ratio spread). The blocks run alone (schematic, no extraction, no servo) and so miss the ring's own loads and the servos' residual offsets. Each figure is the same at the three corners to within 0.0005 deg.

## All-pass stage by mechanism

The all-pass stage's share is split into three mechanisms. For each, the model bench runs the apf_ac circuit in AC (2000 points a decade, op and AC only) at nominal and with one element moved either side, and fits ln tau = a x + b x^2 through the three points, with x the element's log change. An element of sigma s then spreads ln tau by sqrt(a^2 s^2 + 2 b^2 s^4). The nine runs take about 7 s a corner and run only when MODEL_MISMATCH is set, so `make model` repeats them.

| mechanism | element moved | step | a, b | element sigma | sigma of tau | phase-error sigma, tt |
|---|---|---|---|---|---|---|
| capacitors | width of Xc1, then of Xc2 (5 pF each) | +/-2 % area | 0.496 each, 0 | 0.017 % each (1 %·um over 57.7 um) | 0.012 % | 0.005 deg |
| Q1/Q2 split | Nx of the four Q1 units | +/-5 % | -0.0002, 0.248 | 7.1 % of A1/A2 (10 % a unit, four a side) | 0.175 % | 0.071 deg |
| I_F of the stage | the tail mirror's reference | +/-2 % | -0.994, 0 | 0.020 % (idac ratio over sqrt 2) | 0.020 % | 0.008 deg |

The capacitors and I_F move tau to first order, as tau = 8 n_F V_T C / I_F says. The split moves it only to second order: with I1/I2 = A1/A2, the diode loads give tau proportional to 1 / (1 - delta^2), where delta = (I1 - I2) / I_F, so b is close to 1/4. That share is therefore not normal. It lengthens tau in every part, by 0.12 % on average, and its sigma is what the table gives. The split is the largest of the three at every corner (apf_largest_mechanism in model.json). Nx stands in for the area, which it scales in every saturation and knee current and, to within its exponents of 0.95 to 0.975, in the resistances and junction capacitances.

The I_F share is the same mechanism as the mirror ratio in the block table (0.008 deg there too), so it is not added to the block sum again.

### Closure on the apf_ac samples

The apf_ac bench feeds its stage's tail from a 20/20 um NMOS mirror of its own, so its f90 spread carries that mirror's 0.187 % (if_ua over the same samples) in place of the product's 0.020 %. With the bench's spread in the I_F share, the three mechanisms add up to 0.103 deg, 1.25 times the 0.082 deg of the apf_ac samples at tt (and at both extremes). We set the tolerance at +/-20 %, two standard errors of a sigma estimated from 50 normal samples, so the split misses it by 5 points. Two effects of the sample set explain most of it:

- Over these 50 samples, the part of ln tau not explained by the tail current spreads 0.139 %, against 0.176 % predicted for the capacitors and the split together. A sigma of a chi-square-like share estimated from 50 samples has a standard error near 26 %, so the two agree within it. That part is skewed towards longer tau (skewness +1.5 in ln tau), as the split predicts.
- That part correlates with ln if_ua by +0.24 in these samples (1.7 standard errors from none). Because more tail current shortens tau, the two parts partly cancel, which takes the total down from 0.234 % (independent parts) to the 0.204 % observed. The slope of ln tau against ln if_ua over the samples is -0.82, against the perturbed runs' -0.994, for the same reason.

Taking the bench tail out of each sample with the perturbed slope gives the stage's own share from the samples, 0.056 deg at tt (pe_sigma_apf_own_deg), against 0.071 deg for the capacitors and the split from the perturbed runs. The block table's all-pass share is therefore mostly the bench's tail mirror (0.075 of 0.082 deg). The stage itself contributes 0.056 to 0.071 deg, nearly all of it through the Q1/Q2 split.

| figure (model.json) | tt | slow_cold | fast_hot |
|---|---|---|---|
| pe_sigma_apf_cap_deg | 0.0049 | 0.0049 | 0.0049 |
| pe_sigma_apf_split_deg | 0.0706 | 0.0706 | 0.0710 |
| pe_sigma_apf_if_deg (product I_F) | 0.0081 | 0.0081 | 0.0080 |
| pe_sigma_apf_if_bench_deg (apf_ac bench's tail) | 0.0753 | 0.0752 | 0.0752 |
| pe_sigma_apf_mechanisms_deg (capacitors, split and bench tail) | 0.1033 | 0.1033 | 0.1035 |
| pe_sigma_apf_deg (apf_ac samples) | 0.0824 | 0.0825 | 0.0823 |
| pe_sigma_apf_closure | 1.254 | 1.253 | 1.257 |
| pe_sigma_apf_own_deg (samples, bench tail taken out) | 0.0561 | 0.0561 | 0.0560 |

## Second ring

The second ring (tq_wtop) scales the reference of the I_F mirror to n/8 of ipf, so tau should scale as 8/n and the fine code should act as in the 1 MHz ring. Its model (tabby_quad/wide_model.py) keeps the stage description above and takes the parameters at each coarse code n from the same kinds of block run, each at the current that n sets:

| parameter | bench | how |
|---|---|---|
| tau_k, excess phase, stage gain, attenuation | wide_ol at code 16 | as for the 1 MHz ring, over 0.5 to 1.7 times n/8 MHz, the attenuation read at n/8 MHz |
| I_F of every fine code | idac | reference at n/8 of the deck's 5 uA, its 1 uA floors scaled alike |
| n_F V_T | npn_vt | unit current at n/8 of the deck's 1.8 uA |
| ring amplitude | closed loop at code 16, n = 2, 8 and 15 | as for the 1 MHz ring, 100 periods of n/8 MHz at 1 % of a period a step; every other n takes it interpolated in n |

The gain stage's excess phase gets a third term, a phase lead in 1/f. At n = 1 the flat-plus-delay fit misses the gain stage's phase by 0.94 degrees over its band (62.5 to 212 kHz), which stops the run, and the lead term brings the residual to 0.02 degrees. We take the lead for the offset servo's, whose loop takes gain away from the gain stage below its crossover and reaches further into the band as the ring slows; it has not been isolated by a run without the servos. At n = 8 and above the third term only bends the fit inside the band (it comes out negative there). The model evaluates the stages inside the band only, since the fine code moves f by at most 21 %. The fitted stages must give the wide_ol deck's own 180-degree frequency within 0.2 % at every n, or the run fails.

The bench `python3 -m tabby_quad.wide_model` (wide_model in signoff/tq_wide.toml, row model_freq_wide at tt, +/-2 % on the largest of its three errors) runs n = 2, 8 and 15. It takes about six minutes of one core: three wide_ol runs of 12 to 20 s, three idac runs of 4 to 6 s, and three closed-loop runs of about 10,100 steps and 90 to 100 s each. `make wide-model` adds the block runs at the other twelve n for the datasheet's plot, 679 s in all.

### Whether the 1 MHz benches would do

Before repeating the block runs at every n, we checked whether the stages fitted at n = 8 serve every n with tau scaled by 8/n alone and the excess phase carried to n/8 MHz as fitted at 1 MHz (the 1 MHz model's two-term fit). The bench prints that estimate beside its own (scaled_err_nN_pct). It holds at n = 15 but misses the row at n = 2, so the model runs the blocks at each n:

| n | closed loop, code 16 | model | model error | n = 8 stages, tau scaled by 8/n |
|---|---|---|---|---|
| 2 | 0.2605 MHz | 0.2618 MHz | +0.47 % | +2.36 % |
| 8 | 1.0210 MHz | 1.0250 MHz | +0.39 % | +0.29 % |
| 15 | 1.8328 MHz | 1.8396 MHz | +0.37 % | +0.19 % |

Two effects make up the miss at n = 2. I_F does not follow n/8 exactly: tau times n/8 is 0.66 % above its n = 8 value at n = 2 and 0.45 % below it at n = 15, from the coarse mirror's ratio and from the idac mirror at another current. The excess phase at 0.26 MHz is -2.87 degrees a stage, where the n = 8 fit carried down gives -2.17 degrees. At n = 15 the two effects nearly cancel. At n = 8 the two columns differ only by the fit's third term.

The model's error stays between +0.37 and +0.47 % at the three n, near the 1 MHz model's +0.29 % at tt, so it does not grow with the coarse code.

### Every coarse code

Run: `make wide-model`, started at commit 44da69a (model_wide.json at tt, which names a908c2c, the commit at its end; the two differ only in benches/gain_ac.sp, which this run does not use), 915 s of wall time on a machine that carried make mc, make model and make wide-signoff beside it. Every figure below is the same to the printed digit as in the run of 8f3d48f*, before the solver changes (* marks a commit that was not kept, doc/failures.md). Source: model, with its parameters from the extracted core and the schematic blocks.

| n | wide_ol f180 at code 16 (MHz) | tau n/8 against n = 8 | excess phase a stage (deg) | code 0 (MHz) | code 16 (MHz) | code 31 (MHz) |
|---|---|---|---|---|---|---|
| 1 | 0.1315 | 1.0120 | -2.50 | 0.1035 | 0.1310 | 0.1570 |
| 2 | 0.2629 | 1.0066 | -2.87 | 0.2056 | 0.2618 | 0.3146 |
| 3 | 0.3946 | 1.0045 | -2.94 | 0.3085 | 0.3929 | 0.4717 |
| 4 | 0.5250 | 1.0032 | -3.13 | 0.4112 | 0.5229 | 0.6264 |
| 5 | 0.6538 | 1.0022 | -3.40 | 0.5131 | 0.6511 | 0.7786 |
| 6 | 0.7807 | 1.0014 | -3.72 | 0.6139 | 0.7776 | 0.9281 |
| 7 | 0.9058 | 1.0006 | -4.08 | 0.7137 | 0.9022 | 1.0751 |
| 8 | 1.0291 | 1.0000 | -4.45 | 0.8123 | 1.0250 | 1.2194 |
| 9 | 1.1507 | 0.9993 | -4.83 | 0.9099 | 1.1461 | 1.3615 |
| 10 | 1.2707 | 0.9986 | -5.22 | 1.0064 | 1.2655 | 1.5013 |
| 11 | 1.3891 | 0.9980 | -5.61 | 1.1018 | 1.3834 | 1.6389 |
| 12 | 1.5060 | 0.9974 | -6.00 | 1.1962 | 1.4996 | 1.7744 |
| 13 | 1.6213 | 0.9968 | -6.39 | 1.2896 | 1.6144 | 1.9080 |
| 14 | 1.7353 | 0.9961 | -6.77 | 1.3820 | 1.7277 | 2.0396 |
| 15 | 1.8478 | 0.9955 | -7.16 | 1.4735 | 1.8396 | 2.1693 |

n = 1 reaches 0.157 MHz at code 31 and n = 2 starts at 0.206 MHz, so the model leaves a gap between them. From n = 2 up adjacent coarse codes overlap, by 2 % of frequency between n = 2 and 3 and more above.

## Limits of the model

- Mismatch is drawn from one 50-sample run at tt and applied at every corner, with no mismatch run at the extremes.
- The mechanisms inside the all-pass stage are the capacitors, the Q1/Q2 split and I_F. The diode stacks, level shifters, buffer pair and output followers are not perturbed, and the closure above leaves no room to resolve them from 50 samples.
- The split's share is second order and skewed, and it is added in squares to shares that are normal.
- The excess phase is fitted as flat plus a delay (in the second ring's model also a lead in 1/f). A gain stage whose phase bends inside 0.5 to 1.7 MHz by more than 0.5 degrees fails the fit, which stops the run.
- The second ring's stages are fitted at code 16 of each coarse code. Its ring amplitude comes from closed-loop runs at n = 2, 8 and 15 only, and its model is compared with the transistors at tt only.
