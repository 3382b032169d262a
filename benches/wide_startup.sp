* wide_startup: second ring from a supply ramp with seeded noise, or from en rising at a steady supply
.include $ROOT/spice/tq_wtop.spice
.include $ROOT/benches/wide_fixture.sp
.param code=16
.param n=8
.param en_late=0    ; 0: en follows the ramp, 1: en stays low until t_en
.param planted=0    ; 1: a 3 sigma offset planted in each stage
.param t_on=0       ; start of the supply ramp
.param t_ramp=10u   ; the specification's ramp, whatever n
.param t_en={t_ramp + 30*period}

* SUPPLY AND ENABLE
* Both cases start from the all-zero state, whose operating point always solves.
Vsup vsrc 0 pwl({t_on} 0 {t_on+t_ramp} {vdd})
Rsup vsrc vdd 1
Ven ensrc 0 pwl({t_on} 0 {t_on+t_ramp} {vdd*(1-en_late)} {t_en} {vdd*(1-en_late)} {t_en+10n} {vdd})
Ren ensrc en 1k

* PLANTED OFFSETS
* The rppd loads of benches/planted_offsets.sp, sized on the 1 MHz ring's node pair offsets.
.if (planted == 1)
.include $ROOT/benches/planted_offsets.sp
.endif

* DEVICE NOISE
* A seeded Gaussian current between the I nodes stands in for the silent devices, as
* in benches/startup.sp: the 1 MHz noise bench's density at one all-pass input, through
* the attenuator and the pair's impedance. Its hold time scales with the period, so
* the density stays flat up to ten times the ring's frequency.
.param vn_apf=96.5n
.param attenuation=5
.param r_pair={2*36k*100k/(2*36k + 100k)}
.param t_hold={period/20}
.param in_pair={vn_apf*attenuation/r_pair}
.param noise_sigma={in_pair/sqrt(2*t_hold)}
Inoise xdut.a xdut.b dc 0 trrandom(2 {t_hold} 0 {noise_sigma} 0)

.save v(ip) v(in) v(qp) v(qn) v(xdut.xagc.filter) v(xdut.a) v(xdut.b) v(xdut.m) v(xdut.n)

* RUN LENGTHS
* 190 periods after the ramp, or 160 after the en edge.
.csparam t_max={t_max}
.csparam t_stop={en_late > 0.5 ? t_en + 160*period : t_ramp + 190*period}
.csparam en_late={en_late}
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
let t0_en_us = t_en*1e6
echo "t0_ramp_us = $&t0_ramp_us"
echo "t0_en_us = $&t0_en_us"
tran $&t_max $&t_stop 0 $&t_max
rusage accept
if en_late > 0.5
  write startup_en.raw
else
  write startup_ramp.raw
end
.endc
.end
