* osc: closed loop from a kick, settled
.include $ROOT/spice/tq_top.spice
.include $ROOT/benches/ring_fixture.sp
.include $ROOT/benches/gen/op_hints.inc
* NPN SAVES (the osc command writes here a .save line for each npn13G2 node of the simulated netlist)
.param code=16

Vsup vsrc 0 {vdd}
Rsup vsrc vdd 1
Ven ensrc 0 {vdd}
Ren ensrc en 1k

* KICK
* A balanced ring never leaves its operating point in simulation, so a 1 us
* differential current pulse into the I pair starts it.
Ikick xdut.a xdut.b dc 0 pwl(0 0 0.1u 1u 1u 1u 1.1u 0)

.save v(ip) v(in) v(qp) v(qn) i(vsup)

.control
set filetype=binary
op
let idd0 = -i(vsup)*1e6
echo "idd_start_ua = $&idd0"
tran 10n 150u 60u 10n
write osc.raw
rusage accept
rusage trantime
let steps = length(time)
echo "saved_points = $&steps"
.endc
.end
