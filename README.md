# tabby-quad

tabby-quad is a 1 MHz sine quadrature oscillator IP on IHP SG13G2 for a microcontroller's sensor peripheral, which takes its I/Q excitation and demodulation reference from it. Two fully balanced signal-differencing all-pass stages, each followed by an emitter-degenerated gain stage, form a ring with one inversion. Each all-pass stage subtracts a unity buffer from a low-pass of gain 2, which gives (1 - s tau)/(1 + s tau) and -90 degrees at omega0 = I_F/(8 n_F V_T C), so the ring nodes ahead of the two stages are I and Q. I_F is a PTAT current times a 5-bit code, so V_T cancels. An amplitude loop servoes the gain current so that the ring settles at 100 mVpp differential, and emitter followers drive the outputs into 2 pF.

```
        +------------------------------ crossed (one inversion) ------------------------------+
        v                                                                                      |
  I: a,b --[ATT 1:5]--> [APF1] --g1,f1--> [GAIN1] --> Q: m,n --[ATT 1:5]--> [APF2] --> [GAIN2] -+
     |                    ^ if1                           |                   ^ if2
  [BUF I]          [IDAC: 57 + code units, two outputs]  [BUF Q]        [SERVO per stage]
     v                    ^ ipf    ^ trim0..4             v             [AGC: |I| + |Q| detectors]
   ip,in            [BIAS: PTAT, static start-up, ZTAT]  qp,qn
```

## Results

RESULTS_TABLE

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V |
| en | input | high runs the IP; low turns every current off and resets the amplitude loop |
| trim0 .. trim4 | input | static vdd-level CMOS code (trim4 the MSB); I_F = I_U (57 + code) |
| ip, in | output | I, differential, near VDD - 2 V_BE - V_L, into 2 pF each |
| qp, qn | output | Q, lagging I by 90 degrees, same levels |

## Use

```
make bench CORNER=tt TEMP=27          # one bench at one corner (BENCH=osc by default)
make trim                             # the 5-bit code at each corner
make test                             # pytest, then signoff run on every configuration
```

`make bench` takes CORNER as the process letter (tt, ss, ff), which selects the corner tt, slow_cold or fast_hot of signoff/tabby_quad.toml; TEMP and VDD move that corner's temperature and supply. The test command of the project is `make test`, which .ci/run calls after installing the Python packages.

## Tools

- ngspice (45 here), with the IHP SG13G2 kit under PDK_ROOT (models compiled for ngspice with OSDI).
- Python 3 with numpy, scipy, matplotlib and pytest.
- `signoff`, the project's sign-off command. Its last line decides: only SIGNOFF PASS is signed off. What is not met yet stands in signoff/pending, which every run prints.
