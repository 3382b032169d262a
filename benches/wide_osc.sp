* wide_osc: second ring closed loop from a kick, settled
.include $ROOT/spice/tq_wtop.spice
.include $ROOT/benches/wide_fixture.sp
.include $ROOT/benches/gen/op_hints.inc
* NPN SAVES (the osc command writes here a .save line for each npn13G2 node of the simulated netlist)
.param code=16
.param n=8

Vsup vsrc 0 {vdd}
Rsup vsrc vdd 1
Ven ensrc 0 {vdd}
Ren ensrc en 1k

* KICK
* A balanced ring never leaves its operating point in simulation: one period of
* differential current into the I pair starts it.
Ikick xdut.a xdut.b dc 0 pwl(0 0 {0.1*period} 1u {period} 1u {1.1*period} 0)

.save v(ip) v(in) v(qp) v(qn) i(vsup)

* RUN LENGTHS
* 150 periods with the last 90 saved; the trim search's frequency runs take 100 and fit the last 50.
.csparam t_max={t_max}
.csparam t_stop={150*period}
.csparam t_start={60*period}
.csparam t_freq_stop={100*period}
.csparam t_freq_start={50*period}

.control
set filetype=binary
op
let idd0 = -i(vsup)*1e6
echo "idd_start_ua = $&idd0"
tran $&t_max $&t_stop $&t_start $&t_max
write osc.raw
rusage accept
rusage trantime
let steps = length(time)
echo "saved_points = $&steps"
.endc
.end
