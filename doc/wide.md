# Second ring: records outside CI

The second ring (tq_wtop) scales every time constant of the 1 MHz ring with its coarse code n, so its benches run in periods of n/8 MHz. CI holds the closed loop at every corner at n = 2 and n = 15 and start-up at tt (signoff/tq_wide.toml). `make wide` runs what is too long for CI from sweeps/wide.toml and leaves its records in build/wide/. The figures below are from one `make wide` at commit 17e3fa0 (the circuit of c8fdf4f), with the extracted core and schematic blocks, 3 jobs at a time. It took 55 minutes: start-up 1159 s, planted offsets 327 s, mismatch 1820 s.

## Start-up at the slow and fast corners

Each case is a job of its own and runs at the fine code that the open-loop seed gives. Times are counted from the start of the 10 us supply ramp, or from the en edge at a steady supply, in periods of the target.

| n | corner | code | supply ramp | en edge |
|---|---|---|---|---|
| 2 | slow_cold | 27 | 92.0 (368 us) | 90.3 (361 us) |
| 2 | fast_hot | 0 | 39.5 (158 us) | 39.3 (157 us) |
| 15 | slow_cold | 31 | 158.0 (84.2 us), missed | 123.8 (66.0 us) |
| 15 | fast_hot | 3 | 122.3 (65.2 us) | 129.1 (68.9 us) |

The row is 150 periods. At n = 15 the ramp case misses it at slow_cold here and at tt in CI (188.0 periods), while the en case stays near 125 at every corner. The ramp itself is 18.75 periods of 1.875 MHz, so a slow bias start-up costs the fast ring more periods than the slow one.

## Start-up with planted offsets

benches/planted_offsets.sp loads one node of each ring node pair with an rppd sized for 3 sigma of the 1 MHz ring's node pair offsets without servos. We did not size new ones for n = 2. At tt the planted rppd pull a and b 82 mV apart during the ramp.

| n | corner | supply ramp | en edge | without the offsets (CI) |
|---|---|---|---|---|
| 2 | tt | 53.2 | 57.0 | 60.0 / 59.4 |

## Open loop under mismatch

50 fixed-seed samples of benches/wide_ol.sp at code 16 and tt, each stage's response at the ring's 180-degree frequency, as the 1 MHz ol bench. At n = 15 a few samples solved their operating point only at the second or third gmin (1e-10 or 1e-11 S).

| figure | n = 2, mean | sigma | mean -/+ 3 sigma | n = 15, mean | sigma | mean -/+ 3 sigma | limit |
|---|---|---|---|---|---|---|---|
| phase error, ring nodes | -0.026 deg | 0.062 | -0.213 to +0.161 | -0.064 deg | 0.089 | -0.332 to +0.204 | +/-1 deg |
| phase error, pins | -0.026 deg | 0.062 | -0.213 to +0.161 | -0.063 deg | 0.091 | -0.336 to +0.211 | +/-1 deg |
| amplitude match | -0.012 dB | 0.023 | -0.080 to +0.055 | -0.006 dB | 0.023 | -0.074 to +0.063 | +/-0.2 dB |

Every row is met at both ends. The phase error spreads about 1.4 times wider at n = 15 than at n = 2, at the ring nodes as at the pins, so the output buffers are not the cause; we have not split it by source.
