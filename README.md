# tabby-quad

tabby-quad is a 1 MHz sine quadrature oscillator IP on IHP SG13G2 for a microcontroller's sensor peripheral, which takes its I/Q excitation and demodulation reference from it. Two fully balanced signal-differencing all-pass stages, each followed by an emitter-degenerated gain stage, form a ring with one inversion. Each all-pass stage subtracts a unity buffer from a low-pass of gain 2, which gives (1 - s tau)/(1 + s tau) and -90 degrees at omega0 = I_F/(8 n_F V_T C), so the ring nodes ahead of the two stages are I and Q. I_F is a PTAT current times a 5-bit code, so V_T cancels. An amplitude loop servoes the gain current so that the ring settles at 100 mVpp differential, a DC servo per stage nulls the offset of each ring node pair, and emitter followers drive the outputs into 2 pF.

```
        +------------------------------ crossed (one inversion) ------------------------------+
        v                                                                                      |
  I: a,b --[ATT 1:5]--> [APF1] --g1,f1--> [GAIN1] --> Q: m,n --[ATT 1:5]--> [APF2] --> [GAIN2] -+
     |   \                ^ if1             ^ adj1        |   \                ^ if2      ^ adj2
  [BUF I] [SERVO1 -> adj2]                            [BUF Q] [SERVO2 -> adj1]
     v            [IDAC: I_U (57 + code), two outputs]    v       [AGC: |I| + |Q| -> ig1, ig2]
   ip,in          [BIAS: PTAT, static start-up, ZTAT]   qp,qn
```

All circuits are hand-written ngspice subcircuits in spice/, one block a file, on the kit's npn13G2, sg13_hv MOS, rppd and cap_cmim. Every figure below is from the schematic with estimated wire loads; the drawn core is not built yet.

## Results

RESULTS

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V |
| en | input | high runs the IP; low turns every current off and resets the amplitude loop |
| trim0 .. trim4 | input | static vdd-level CMOS code (trim4 the MSB); I_F = I_U (57 + code) |
| ip, in | output | I, differential, near VDD - 2 V_BE - V_L, into 2 pF each |
| qp, qn | output | Q, lagging I by 90 degrees, same levels |

Block ports follow the plan, with one change: tq_gain has two more ports, adjp and adjn, the sources of its input followers. The offset servo of the ring node pair that a gain stage drives trims those follower currents, so the gain pair itself runs balanced (tq_servo's cp/cn go there instead of onto the ring nodes). With the correction on the loads instead, the gain pair carried the all-pass stage's output offset, and the I/Q amplitude match missed its row (doc/failures.md).

| block | ports |
|---|---|
| tq_bias | vdd vss en ipf iba1 iba2 ibg1 ibg2 ibs1 ibs2 ibc ibo1 ibo2 izr |
| tq_idac | vdd vss trim0 trim1 trim2 trim3 trim4 ipf if1 if2 |
| tq_apf | vdd vss inp inn if ib outp outn |
| tq_core | vdd vss trim0 trim1 trim2 trim3 trim4 ipf ib1 ib2 a b g1 f1 m n g2 f2 |
| tq_gain | vdd vss inp inn ig ib adjp adjn outp outn |
| tq_servo | vdd vss sp sn ib cp cn |
| tq_agc | vdd vss ip in qp qn izr ib en ig1 ig2 |
| tq_buf | vdd vss inp inn ib outp outn |
| tq_top | vdd vss en trim0 trim1 trim2 trim3 trim4 ip in qp qn |

## Use

```
make bench CORNER=tt TEMP=27          # one bench at one corner (BENCH=osc by default)
make trim                             # the 5-bit code at each corner
make test                             # pytest, then signoff run on every configuration
```

`make bench` takes CORNER as the process letter (tt, ss, ff), which selects the corner tt, slow_cold or fast_hot of signoff/tabby_quad.toml; TEMP and VDD move that corner's temperature and supply. `make test` is the test command of the project, and .ci/run calls it after installing the Python packages. `make gen` rewrites the bench include of npn13G2 nets, and `make hints` rewrites the start values of the ring benches' operating point.

## Tools

- ngspice (45 here), with the IHP SG13G2 kit under PDK_ROOT (models compiled for ngspice with OSDI).
- Python 3 with numpy, scipy, matplotlib and pytest.
- `signoff`, the project's sign-off command. Its last line decides: only SIGNOFF PASS is signed off. What is not met or not built yet stands in signoff/pending, which every run prints.

## Simulation notes

- Every npn13G2 runs with selft=0. The kit's self-heating network returns NaN from a zero-current start, and some mismatch samples then had no operating point. At these currents a device warms by well under 1 K.
- The ring benches step with gear integration at 10 ns at most. Trapezoidal integration rang and took about four times the steps.
- The open-loop bench does not cut the ring. It injects a test current into one ring node pair at a time at the balanced operating point, so each stage's response is the ratio of the two pairs' voltages with every real load in place. The amplitude loop sits at full I_G there, because the operating point has no signal.
