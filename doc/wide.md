# Second ring: records outside CI

The second ring (tq_wtop) scales every time constant of the 1 MHz ring with its coarse code n, so its benches run in periods of n/8 MHz. `make wide-signoff` holds the closed loop at every corner at n = 2 and n = 15 and start-up at tt (signoff/tq_wide.toml); it is not part of CI (signoff/pending, wide_ci). `make wide` runs what is too long for that from sweeps/wide.toml and leaves its records in build/wide/. The figures below are from one `make wide` started at commit 2287241, with the extracted core and schematic blocks, 3 jobs at a time on ngspice's Sparse solver (with KLU the second ring's runs failed, doc/failures.md), while make mc shared the 8 cores. It took 67.7 minutes: start-up 1713 s, planted offsets 362 s, mismatch 1984 s. It ended with a failure, since start-up from the supply ramp at n = 15 misses its row at both corners. The circuit is that of the whole CI run of 8cf3e5d; the records of the earlier circuit (make wide at 17e3fa0*, before the amplitude-loop OTA tail change of 6ea6d00*; * marks a commit that was not kept, doc/failures.md) follow each table.

## Start-up at the slow and fast corners

Each case is a job of its own and runs at the fine code that the open-loop seed gives. Times are counted from the start of the 10 us supply ramp, or from the en edge at a steady supply, in periods of the target.

| n | corner | code | supply ramp | en edge |
|---|---|---|---|---|
| 2 | slow_cold | 27 | 92.1 (368 us) | 90.4 (361 us) |
| 2 | fast_hot | 0 | 107.1 (428 us) | 39.3 (157 us) |
| 15 | slow_cold | 31 | 167.1 (89.1 us), missed | 132.8 (70.8 us) |
| 15 | fast_hot | 3 | 189.8 (101.2 us), missed | 135.2 (72.1 us) |

The row is 150 periods. At n = 15 the supply-ramp case misses it at both corners, as at tt in make wide-signoff (167.9 periods), and the en case takes 133 to 135. At n = 2 and fast_hot the ramp case takes 107.1 periods against 39.3 from the en edge; we have not split where that time goes. The ramp itself is 18.75 periods of 1.875 MHz, so a slow bias start-up costs the fast ring more periods than the slow one.

The record of 17e3fa0*: n = 2, 92.0 / 90.3 at slow_cold and 39.5 / 39.3 at fast_hot; n = 15, 158.0 / 123.8 at slow_cold and 122.3 / 129.1 at fast_hot (supply ramp / en edge).

## Start-up with planted offsets

benches/planted_offsets.sp loads one node of each ring node pair with an rppd sized for 3 sigma of the 1 MHz ring's node pair offsets without servos (77.1 and 67.1 mV, make mc's offset_op run at 91333bd, doc/mc.md). We did not size new ones for n = 2.

| n | corner | supply ramp | en edge | without the offsets (wide-signoff) |
|---|---|---|---|---|
| 2 | tt | 52.1 | 56.0 | 60.1 / 59.5 |

With the former plants (65 and 68 mV) the record of 17e3fa0* gave 53.2 / 57.0.

## Open loop under mismatch

50 fixed-seed samples of benches/wide_ol.sp at code 16 and tt, each stage's response at the ring's 180-degree frequency, as the 1 MHz ol bench. At n = 15, 5 of the 50 samples solved their operating point only at a later gmin try (4 at 1e-10 S, 1 at 1e-11 S); at n = 2 every sample solved at 1e-12 S.

| figure | n = 2, mean | sigma | mean -/+ 3 sigma | n = 15, mean | sigma | mean -/+ 3 sigma | limit |
|---|---|---|---|---|---|---|---|
| phase error, ring nodes | -0.016 deg | 0.075 | -0.239 to +0.208 | -0.053 deg | 0.100 | -0.354 to +0.249 | +/-1 deg |
| phase error, pins | -0.015 deg | 0.074 | -0.237 to +0.207 | -0.050 deg | 0.100 | -0.349 to +0.249 | +/-1 deg |
| amplitude match | -0.007 dB | 0.021 | -0.070 to +0.056 | +0.000 dB | 0.022 | -0.066 to +0.066 | +/-0.2 dB |

Every row is met at both ends. The phase error spreads about 1.35 times wider at n = 15 than at n = 2, at the ring nodes as at the pins, so the output buffers are not the cause; we have not split it by source. The mean and sigma are read from the mean -/+ 3 sigma that signoff prints. The record of 17e3fa0*: -0.213 to +0.161 deg at n = 2 and -0.332 to +0.204 deg at n = 15 at the ring nodes, amplitude match within -0.080 to +0.063 dB.
