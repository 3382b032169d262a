* ol: open-loop response of the two stages at the balanced operating point
.include $ROOT/spice/tq_top.spice
.include $ROOT/benches/ring_fixture.sp
.param code=16

* OPERATING POINT
* Each ac solves its own operating point, so the deck runs no separate op: with
* mismatch models an op takes about as long as an ac sweep with its op.
* gmin back at ngspice's 1e-12 S for this deck alone, and Newton starts from the
* tt operating point. At the configuration's 1e-10 S gmin stepping failed in one
* mismatch sample (seed 39), and without the start values in another (seed 3),
* whose fallback transient operating point then settled a wrong state. With the
* 64:256 bias cell and the per-unit mirror, 10 of 50 samples at tt miss it at 1e-12 S
* and solve it at 1e-10 S; the ol command runs this deck and tries such a sample again
* at 1e-10, 1e-11, 3e-11 and 3e-10 S. Without the start values the op takes half
* the time in most samples, but one sample ran for over 9 minutes without an end.
.option gmin=1e-12
.include $ROOT/benches/gen/op_hints.inc

Vsup vsrc 0 {vdd}
Rsup vsrc vdd 1
Ven ensrc 0 {vdd}
Ren ensrc en 1k

* A differential test current into one ring node pair at a time. The ratio of the
* two pairs' voltages is then the other stage's own response, with every real load.
Iinj_i xdut.a xdut.b dc 0 ac 1u
Iinj_q xdut.m xdut.n dc 0 ac 0

* The pins follow the ring nodes through the output buffers and their 2 pF loads.
.save v(xdut.a) v(xdut.b) v(xdut.m) v(xdut.n) v(xdut.g1) v(xdut.f1) v(xdut.g2) v(xdut.f2)
+ v(ip) v(in) v(qp) v(qn) i(vsup)

.control
set filetype=binary
* No transient fallback (step size 0 turns it off): its 10 us settled wrong states, and
* where it failed it took minutes. A missed operating point then fails the run at once,
* and the ol command tries it again at another gmin (tabby_quad/ring.py, ol_run).
optran 1 1 1 0 1u 0
ac lin 401 0.5meg 1.7meg
write ol_i.raw
alter @iinj_i[acmag] = 0
alter @iinj_q[acmag] = 1u
ac lin 401 0.5meg 1.7meg
write ol_q.raw
.endc
.end
