* startup: supply ramp with seeded noise, then en rising at a steady supply
.include $ROOT/spice/tq_core.spice
.include $ROOT/spice/tq_top.spice
.include $ROOT/benches/ring_fixture.sp
.param code=16
.param en_late=0
.param t_en=40u

* SUPPLY AND ENABLE
* vdd ramps 0 to vdd in 10 us. en_late=0: en follows the ramp. en_late=1: en stays
* low until t_en, 30 us into a steady supply, then rises with a 10 ns edge. Both
* cases start from the all-zero state, whose operating point always solves.
Vsup vsrc 0 pwl(0 0 10u {vdd})
Rsup vsrc vdd 1
Ven ensrc 0 pwl(0 0 10u {vdd*(1-en_late)} {t_en} {vdd*(1-en_late)} {t_en+10n} {vdd})
Ren ensrc en 1k

* DEVICE NOISE
* Seeded Gaussian current between the I nodes stands in for the devices' noise,
* which ngspice does not make in a transient. Sized from the noise bench: 74 nV/rtHz
* at the all-pass input is 370 nV/rtHz at the ring pair, 9 pA/rtHz into its 42 kohm,
* so 28 nA sigma over the 10 MHz of a 50 ns hold.
Inoise xdut.a xdut.b dc 0 trrandom(2 50n 0 28n 0)

.save v(ip) v(in) v(qp) v(qn) v(xdut.xagc.filter) v(xdut.a) v(xdut.b)

.control
set filetype=binary
echo "t0_ramp_us = 0"
echo "t0_en_us = 40"
tran 10n 200u 0 10n
write startup_ramp.raw
alterparam en_late=1
reset
tran 10n 200u 0 10n
write startup_en.raw
.endc
.end
