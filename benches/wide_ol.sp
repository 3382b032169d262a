* wide_ol: open-loop response of the second ring's two stages at the balanced operating point
.include $ROOT/spice/tq_wtop.spice
.include $ROOT/benches/wide_fixture.sp
.param code=16
.param n=8

* OPERATING POINT
* As benches/ol.sp: no separate op, gmin at 1e-12 S for this deck alone, Newton from
* the 1 MHz ring's tt start values, and the ol command tries a missed operating
* point again at 1e-10 S and 1e-11 S.
.option gmin=1e-12
.include $ROOT/benches/gen/op_hints.inc

Vsup vsrc 0 {vdd}
Rsup vsrc vdd 1
Ven ensrc 0 {vdd}
Ren ensrc en 1k

Iinj_i xdut.a xdut.b dc 0 ac 1u
Iinj_q xdut.m xdut.n dc 0 ac 0

.save v(xdut.a) v(xdut.b) v(xdut.m) v(xdut.n) v(xdut.g1) v(xdut.f1) v(xdut.g2) v(xdut.f2)
+ v(ip) v(in) v(qp) v(qn) i(vsup)

* SWEEP
* 0.5 to 1.7 times the target n/8 MHz.
.csparam f_low={0.5meg*n/8}
.csparam f_high={1.7meg*n/8}

.control
set filetype=binary
optran 1 1 1 0 1u 0
ac lin 401 $&f_low $&f_high
write ol_i.raw
alter @iinj_i[acmag] = 0
alter @iinj_q[acmag] = 1u
ac lin 401 $&f_low $&f_high
write ol_q.raw
.endc
.end
