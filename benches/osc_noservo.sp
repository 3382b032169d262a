* osc_noservo: closed loop from a kick, settled, ring wired without its offset servos
.include $ROOT/benches/ring_noservo.spice
.include $ROOT/benches/ring_fixture_noservo.sp
.param code=16

Vsup vsrc 0 {vdd}
Rsup vsrc vdd 1
Ven ensrc 0 {vdd}
Ren ensrc en 1k

* KICK
Ikick xdut.a xdut.b dc 0 pwl(0 0 0.1u 1u 1u 1u 1.1u 0)

.save v(ip) v(in) v(qp) v(qn) v(xdut.a) v(xdut.b) v(xdut.m) v(xdut.n) i(vsup)

.control
set filetype=binary
op
let off_ab_start_mv = (v(xdut.a) - v(xdut.b)) / 1m
let off_mn_start_mv = (v(xdut.m) - v(xdut.n)) / 1m
echo "off_ab_start_mv = $&off_ab_start_mv"
echo "off_mn_start_mv = $&off_mn_start_mv"
tran 10n 150u 60u 10n
write osc_noservo.raw
.endc
.end
