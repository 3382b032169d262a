# Model of the ring

The model (tabby_quad/model.py) describes each stage as a first-order all-pass followed by its gain stage, with a flat excess phase and a delay over the band:

    phase_k(f) = -2 atan(2 pi f tau_k) + theta_k - 2 pi f t_k

tau = 8 n_F C V_T / I_F, so tau_k at code c is tau_k(16) I_F(16) / I_F(c). The ring runs where the two stages sum to -180 degrees. The phase error is half the difference of the two stages' phases there, and the amplitude match half the difference of their gains in dB, which is how the ol bench defines both. At the working amplitude the Q1/Q2 pair compresses (tanh) and its low-pass pole moves by 1 / N(Y), with N(U) = 1 - U^2 / 4 and U the pair's swing over 2 n_F V_T.

## Parameters

Every nominal parameter comes from a block run that the model's command bench makes itself at the same corner, through signoff's header and netlist, so the core is its extraction. No device constant is typed in. The mismatch is the exception: the yields of every corner draw from the spread of one 50-sample run at tt (see Mismatch below), since no mismatch run is made at the extremes.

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

`make model` was run again at commit 07c0532, on the circuit with the matched buffers, the detector arrays and the 0.4 MHz loop filter pole; doc/datasheet.md gives its figures (phase error mean + 3 sigma 0.26 to 0.27 deg, amplitude match 0.09 dB, trim share 100 / 82.8 / 80.2 % at tt / slow_cold / fast_hot). The tables below are those of the earlier run.

Run: `make model` at commit f0a8b44. Its first step is a 50-sample mismatch run at tt (`signoff sim signoff/tabby_quad.toml ol idac bias apf_ac gain_ac --corner tt --samples 50`). For these records that run was made in two calls with the same seeds, ol, idac and bias (22.7 minutes at two jobs on a shared machine) and then apf_ac and gain_ac (12.8 minutes at one job), and the folders were merged. The model bench then ran at each corner (5.4 minutes for the three). Source: model, with its parameters from the extracted core and the schematic blocks.

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| tau1 / tau2, small signal, code 16 | 143.1 / 143.8 ns | 172.2 / 172.8 ns | 117.4 / 118.1 ns |
| n_F V_T | 26.57 mV | 20.46 mV | 33.87 mV |
| ring amplitude, tau factor at that amplitude | 98.2 mVpp, 1.0042 | 99.2 mVpp, 1.0072 | 99.1 mVpp, 1.0026 |
| model against the closed-loop transistors, code 16 (model_freq, +/-2 %) | +0.30 % | +0.60 % | +0.23 % |
| model phase error, code 16 (model_phase_tt at tt, +/-0.3 deg) | -0.036 deg | -0.032 deg | -0.038 deg |
| sweep at 27 C, 3.3 V: code 0 / code 31 | 0.814 / 1.225 MHz | 0.674 / 1.014 MHz | 1.002 / 1.509 MHz |
| picked code, residual | 14, +0.14 % | 30, +0.33 % | 0, +0.20 % |
| largest step, share of mid code | 1.31 % | 1.31 % | 1.31 % |

The model picks the same code as the transistors' trim search at tt (14), slow_cold (30) and fast_hot (0), which the last CI run recorded. Its residuals differ from the transistors' by the model's frequency error at those conditions.

## Yield

The stage parameters of each of the 50 ol samples at tt (ln tau, the excess phase and the gain of each stage at 1 MHz) are fitted as above. Their covariance gives 500 draws (seed 1), which are applied to each corner's nominal stages. The trim yield draws I_F alone, with a sigma of 1.90 % from the same run: 1.80 % from the bias cell's ipf and 0.61 % from the mirror at code 16 on an ideal reference, taken as independent. Only local mismatch is drawn, since the corners carry the global process.

| figure, 500 model samples | tt | slow_cold | fast_hot |
|---|---|---|---|
| phase error, mean / sigma | -0.031 / 0.080 deg | -0.026 / 0.080 deg | -0.033 / 0.080 deg |
| phase error, mean -/+ 3 sigma, worse side (limit 1.0, stretch 0.5) | 0.270 deg | 0.266 deg | 0.272 deg |
| amplitude match, mean / sigma | -0.008 / 0.024 dB | -0.007 / 0.024 dB | -0.009 / 0.024 dB |
| amplitude match, mean -/+ 3 sigma, worse side (limit 0.2) | 0.081 dB | 0.080 dB | 0.082 dB |
| share within the phase and amplitude limits | 100 % / 100 % | 100 % / 100 % | 100 % / 100 % |
| share of parts that trim within +/-1 % | 100 % | 91.6 % | 69.4 % |

The model's phase-error sigma at tt is 0.97 times that of the transistors (0.0798 against 0.0822 deg over the same 50 ol samples).

The same sigma is also built up block by block, from each block bench's own 50 samples at tt and the model's sensitivity at each corner, with the two stages' blocks taken as independent:

| block | its spread over 50 samples | phase-error sigma |
|---|---|---|
| all-pass stage (capacitor pair, Q1/Q2, diode loads), apf_ac schematic | 0.204 % in f90, so in tau | 0.082 deg |
| gain stage, gain_ac schematic | 0.053 deg of phase | 0.038 deg |
| I_F ratio of the two mirror outputs, idac | 0.049 % at code 16 | 0.014 deg |
| root sum of squares | | 0.092 deg |

The block sum is 1.12 times the transistors' 0.082 deg. The all-pass stage dominates, and the mirror ratio matters least. The blocks run alone (schematic, no extraction, no servo) and so miss the ring's own loads and the servos' residual offsets, which is one reason the two figures differ. The figures are the same at the three corners to within 0.0002 deg.

The trim share at fast_hot is short because that corner trims at code 0 with only 0.8 % to spare in the model, against 1.9 % sigma of I_F, most of it from the bias cell.

## Limits of the model

- Mismatch is drawn from one 50-sample run at tt and applied at every corner, with no mismatch run at the extremes.
- The split goes down to blocks (all-pass stage, gain stage, mirror ratio), not to the capacitor ratio and the Q1/Q2 split inside one all-pass stage. No block run perturbs those one at a time.
- The excess phase is fitted as flat plus a delay. A gain stage whose phase bends inside 0.5 to 1.7 MHz by more than 0.5 degrees fails the fit, which stops the run.
