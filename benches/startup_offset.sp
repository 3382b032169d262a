* startup_offset: the start-up bench with a 3 sigma offset planted in each stage
.include $ROOT/spice/tq_top.spice
.include $ROOT/benches/ring_fixture.sp
.param code=16

* PLANTED OFFSETS
* An rppd from one node of each ring node pair to vss pulls the current that
* offsets the pair by 3 sigma of the ring's own node pair offsets with the servos
* left out (offset_op, 50 samples), so each servo must null it during start-up.
* The lengths are set from plant_op, which runs the same resistors in that ring.
.include $ROOT/benches/planted_offsets.sp
.param en_late=0
.param t_on=0       ; start of the supply ramp
.param t_ramp=10u   ; ramp time
.param t_en=40u     ; en edge of the en case, 30 us into a steady supply

* SUPPLY AND ENABLE
* en_late=0: en follows the ramp. en_late=1: en stays low until t_en, then rises
* with a 10 ns edge. Both cases start from the all-zero state, whose operating
* point always solves.
Vsup vsrc 0 pwl({t_on} 0 {t_on+t_ramp} {vdd})
Rsup vsrc vdd 1
Ven ensrc 0 pwl({t_on} 0 {t_on+t_ramp} {vdd*(1-en_late)} {t_en} {vdd*(1-en_late)} {t_en+10n} {vdd})
Ren ensrc en 1k

* DEVICE NOISE
* ngspice's devices are silent in a transient, so a seeded Gaussian current
* between the I nodes stands in for them. The noise bench's density at one
* all-pass input is taken up by the 1:5 attenuator to the ring pair, and turned
* into a current by the pair's impedance (two 36 kohm loads across the 100 kohm
* attenuator). Values held for t_hold have a flat density of sigma^2 * 2 t_hold,
* one-sided, below 1 / (2 t_hold).
.param vn_apf=96.5n     ; V/rtHz at one all-pass input, noise bench at tt
.param attenuation=5
.param r_pair={2*36k*100k/(2*36k + 100k)}
.param t_hold=50n
.param in_pair={vn_apf*attenuation/r_pair}
.param noise_sigma={in_pair/sqrt(2*t_hold)}
Inoise xdut.a xdut.b dc 0 trrandom(2 {t_hold} 0 {noise_sigma} 0)

.save v(ip) v(in) v(qp) v(qn) v(xdut.xagc.filter) v(xdut.a) v(xdut.b) v(xdut.m) v(xdut.n)

.csparam t_on={t_on}
.csparam t_en={t_en}
.csparam noise_sigma={noise_sigma}
.csparam in_pair={in_pair}

.control
set filetype=binary
let noise_pa_rthz = in_pair*1e12
let noise_sigma_na = noise_sigma*1e9
echo "noise_pa_rthz = $&noise_pa_rthz"
echo "noise_sigma_na = $&noise_sigma_na"
let t0_ramp_us = t_on*1e6
echo "t0_ramp_us = $&t0_ramp_us"
tran 10n 200u 0 10n
write startup_ramp.raw
alterparam en_late=1
reset
let t0_en_us = t_en*1e6
echo "t0_en_us = $&t0_en_us"
tran 10n 200u 0 10n
write startup_en.raw
.endc
.end
