* plant_op: ring node pair offsets of the ring without servos, with the planted offsets
.include $ROOT/benches/ring_noservo.spice
.include $ROOT/benches/ring_fixture_noservo.sp
.param code=16
.include $ROOT/benches/planted_offsets.sp

Vsup vsrc 0 {vdd}
Rsup vsrc vdd 1
Ven ensrc 0 {vdd}
Ren ensrc en 1k

.control
op
let off_ab_mv = (v(xdut.a) - v(xdut.b)) / 1m
let off_mn_mv = (v(xdut.m) - v(xdut.n)) / 1m
let level_a_v = v(xdut.a)
let level_m_v = v(xdut.m)
echo "off_ab_mv = $&off_ab_mv"
echo "off_mn_mv = $&off_mn_mv"
echo "level_a_v = $&level_a_v"
echo "level_m_v = $&level_m_v"
.endc
.end
