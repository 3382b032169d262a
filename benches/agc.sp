* agc: settled ring, supply step of 0.3 V in 1 us, envelope response
.include $ROOT/spice/tq_top.spice
.include $ROOT/benches/ring_fixture.sp
.include $ROOT/benches/gen/op_hints.inc
.param code=16
.param t_step=100u
* The step goes down by 0.3 V, or up where that would leave the supply range.
.param vstep={vdd - 0.3 > 2.999 ? vdd - 0.3 : vdd + 0.3}

Vsup vsrc 0 pwl(0 {vdd} {t_step} {vdd} {t_step+1u} {vstep})
Rsup vsrc vdd 1
Ven ensrc 0 {vdd}
Ren ensrc en 1k

Ikick xdut.a xdut.b dc 0 pwl(0 0 0.1u 1u 1u 1u 1.1u 0)

.save v(ip) v(in) v(qp) v(qn)

.csparam t_step={t_step}

.control
set filetype=binary
let t_step_us = t_step*1e6
echo "t_step_us = $&t_step_us"
tran 10n 200u 60u 10n
write agc.raw
.endc
.end
