* ol: open-loop response of the two stages at the balanced operating point
.include $ROOT/spice/tq_top.spice
.include $ROOT/benches/ring_fixture.sp
.param code=16

Vsup vsrc 0 {vdd}
Rsup vsrc vdd 1
Ven ensrc 0 {vdd}
Ren ensrc en 1k

* A differential test current into one ring node pair at a time. The ratio of the
* two pairs' voltages is then the other stage's own response, with every real load.
Iinj_i xdut.a xdut.b dc 0 ac 1u
Iinj_q xdut.m xdut.n dc 0 ac 0

.save v(xdut.a) v(xdut.b) v(xdut.m) v(xdut.n) v(xdut.g1) v(xdut.f1) v(xdut.g2) v(xdut.f2) i(vsup)

.control
set filetype=binary
op
let idd0 = -i(vsup)*1e6
echo "idd_start_ua = $&idd0"
ac lin 401 0.5meg 1.7meg
write ol_i.raw
alter @iinj_i[acmag] = 0
alter @iinj_q[acmag] = 1u
ac lin 401 0.5meg 1.7meg
write ol_q.raw
.endc
.end
