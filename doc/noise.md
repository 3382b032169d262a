# Noise at the all-pass input

The noise bench (benches/noise.sp) holds the whole ring at its operating point and cuts it ahead of APF2 for AC only, so GAIN2 drives the I nodes with its own output impedance and noise, and GAIN1 loads APF1. The figure is the spot noise at 1 MHz at g1/f1, divided by the gain from APF1's input pins (ap/an, behind the attenuator) to g1/f1. It is a .noise estimate. The core (the I_F mirror and both all-pass stages) is Magic's extraction of the drawn core, and every other block is its schematic with estimated wire loads.

The bench read 96.41 nV/rtHz at tt against the stretch limit of 30 nV/rtHz in the run below (commit 415f6a6), and the split is from that run. The whole CI run that the README cites (commit 729a897, after the output buffer, detector and amplitude loop changes) reads 95.19 nV/rtHz; the split has not been rerun on that circuit. Its `noise` analysis keeps every device's density (points per summary 1) and writes them to noise_split.raw in the run folder, together with the stage gain. `python3 -m tabby_quad.noise_split` adds the device powers by group, checks that they add up to onoise_spectrum within 0.1 %, and divides by the gain.

## Split at tt

Run: `make noise` (`signoff sim signoff/tabby_quad.toml noise --corner tt --out build/noise/tt`, then `python3 -m tabby_quad.noise_split --devices 4 build/noise/tt/spec/noise/tt`) at commit 415f6a6. Source: extracted core and schematic blocks, .noise estimate. Stage gain 0.9906, output noise 95.51 nV/rtHz, input-referred 96.41 nV/rtHz.

| group | devices | share of output noise power | nV/rtHz at the input |
|---|---|---|---|
| offset servo | servo1 M14 to M17 (10.1, 10.1, 9.3, 9.3 %), its 1.1 Mohm degeneration (1.9 %) | 40.89 % | 61.65 |
| gain stage | GAIN2 input followers Mf1/Mf2 (11.0 % each), their bias sources Mpf1/Mpf2 (6.1 % each) | 35.77 % | 57.66 |
| all-pass buffer path | level shifters Q11/Q12 of both stages (5.2 % together), buffer pair, output followers, cascodes | 8.64 % | 28.34 |
| attenuator | the 20 kohm shunt units of APF1 and APF2 (2.7 and 2.9 %), the series units | 6.49 % | 24.56 |
| low-pass pair (Q1/Q2) | 16 units, about 0.24 % each of APF2's | 3.36 % | 17.68 |
| tail and mirror currents | level-shifter sinks M2/M3 (3.2 % together), buffer tail M4, I_F mirror, bias cell | 3.17 % | 17.16 |
| diode loads | Q5 to Q8 of both stages | 1.68 % | 12.49 |
| rest | amplitude loop, output buffers, bench resistors | 0.00 % | 0.29 |

The extracted core has no instance paths below tq_core, so the split groups its devices by their nets: every rppd is an attenuator unit, an npn13G2 with its emitter on if1/if2 is a low-pass unit, one with its collector on its base is a diode load, a MOS on ipf, ib1/ib2, if1/if2 or an I_F mirror net is a tail or mirror source, and the other npn13G2 and MOS belong to the buffer path. A schematic core is grouped by its instance names (tq_apf's Xra, Xq1a and so on).

APF2 and GAIN2 count at about the same weight as APF1, because the path from APF2's input through GAIN2 and APF1's attenuator to APF1's input has a gain near 1.08 (0.99 x 5.45 / 5).

## What it would take to reach 30 nV/rtHz

This section is a hand estimate against the figures above. None of the changes below has been simulated.

The total must fall from 9295 to 900 nV²/Hz, a factor of 10.3 in power. The servo and the gain stage together give 76.7 % of it, and they share one cause. The GAIN2 input followers run at 2.27 uA with a gm of 19.8 uS, so their sources (adjp/adjn) sit at about 50 kohm, and three undegenerated current sources hang on each of those nodes: the follower bias Mpf (10.4 uS) and the servo's 1.5 uA sink and source (M14 through M12, 23.5 uS, and M16, 16.8 uS). These gm values come from an operating point of the same deck at tt, in a scratch run that is not kept. The current noise of about 0.67 pA/rtHz from the servo alone gives 33 nV/rtHz a side at the follower output, 47 nV/rtHz differential and about 51 nV/rtHz at APF1's input, against 61.65 nV/rtHz from the split.

The core's own groups (attenuator, low-pass pair, diode loads, tail and mirror, buffer path) add up to 2169 nV²/Hz, or 46.6 nV/rtHz. A silent servo and gain stage would therefore still miss the row, and the core must fall too.

We see two steps, in order of cost.

- **Followers at higher gm.** The follower's own noise power goes as 1/gm_f, a source hanging on its output as gm_source/gm_f². With the followers at 8 uA and 16 times wider (gm/I from 8.7 to about 20 per volt, gm near 160 uS), Mf1/Mf2 fall from 45.2 to about 16 nV/rtHz, Mpf1/Mpf2 (8 uA on a longer device, about 20 uS) from 33.5 to about 6 nV/rtHz, and the servo from 61.65 to about 7.6 nV/rtHz with its currents unchanged. With the rest of the gain stage (12.2 nV/rtHz) the servo and the gain stage come to about 22 nV/rtHz, and the total to about 52 nV/rtHz. The cost is 23 uA of supply current (four followers), about 4000 um² of follower gate with a matching rise of gate capacitance on g/f, which the trim must absorb, and eight times less correction range at the follower for the same servo current, which must be checked against the stage offset at 3 sigma.
- **Core impedance scaling.** With the gain stage and servo at 22 nV/rtHz, the core must come down to 20 nV/rtHz, a factor of 5.4 in power. Scaling both all-pass stages by s (currents and cap_cmim times s, attenuator resistors divided by s) keeps omega0 = I_F/(8 n_F V_T C) and the signal levels and lowers each core device's noise power by s. The core draws about 32 uA a stage (13 uA of I_F, the 13 uA buffer tail, two 2.2 uA level shifters and the bias reference), so s = 5.4 adds about 280 uA, and GAIN2 would have to drive an attenuator of a fifth of today's impedance. The four 5 pF capacitors would grow by about 58000 um².

| step | servo | gain stage | core | total, nV/rtHz | supply current at tt |
|---|---|---|---|---|---|
| now (split above) | 61.65 | 57.66 | 46.6 | 96.41 | 241.0 uA (whole CI run of commit 869f841) |
| followers at 8 uA | 7.6 | 21.0 | 46.6 | about 52 | about 264 uA |
| and core scaled by 5.4 | 7.6 | 21.0 | 20.0 | about 30 | about 545 uA |

Our estimate is that 30 nV/rtHz cannot be reached within the specification's 300 uA at tt by scaling. The follower step is the useful one, since it nearly halves the figure for about 23 uA. Cheaper partial steps inside the core are the level shifters Q11/Q12 (2.2 uA, 5.2 % of the power, whose shot noise falls with current) and a lower-impedance attenuator, which costs gain-stage current and the input range of the low-pass pair.
