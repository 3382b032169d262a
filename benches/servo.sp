tq_servo loop bench
.option method=gear

vdd vdd 0 {vdd}
vblock vdd vdds 0

* BIAS REFERENCE
* The PTAT reference is scaled from its 27 C value with the bench temperature.
bib pib 0 i=2u*(temper+273.15)/300.15
xmp1 pib pib vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
xmp2 ib pib vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u

* GAIN STAGE
* A real tq_gain drives the sensed pair; the servo trims its input followers,
* as in the ring. Its input sits at the all-pass output level, three V_BE below
* vdd, behind the all-pass stage's 4 kohm.
bzt vdd pzt i=2u
xmz1 pzt pzt 0 0 sg13_hv_nmos w=10u l=2u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
xmz2 ibg pzt 0 0 sg13_hv_nmos w=10u l=2u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
xmzp ibg ibg vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
xmzq ibgo ibg vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
big pig 0 i=4.6u*(temper+273.15)/300.15
xmg1 pig pig vdd vdd sg13_hv_pmos w=10u l=4u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
xmg2 ig pig vdd vdd sg13_hv_pmos w=10u l=4u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
xd1 vdd vdd d1 0 npn13G2 Nx=1 selft=0
xd2 d1 d1 d2 0 npn13G2 Nx=1 selft=0
xd3 d2 d2 dc 0 npn13G2 Nx=1 selft=0
bl vdd nl i=10u
xmn1 nl nl 0 0 sg13_hv_nmos w=20u l=2u ng=1 as=7.6p ad=7.6p ps=40.76u pd=40.76u
xmn2 dc nl 0 0 sg13_hv_nmos w=20u l=2u ng=1 as=7.6p ad=7.6p ps=40.76u pd=40.76u
vsa dc sa dc 0 sin(0 {amp} 1meg)  ; ring signal, off unless amp is set
vsb dc sb dc 0 sin(0 {-amp} 1meg)
.param amp=0
xra sa inp 0 rppd w=1u l=15.4u  ; 4 kohm
xrb sb inn 0 rppd w=1u l=15.4u
xg vdd 0 inp inn ig ibgo ap an a b tq_gain
xatt1 a at1 0 rppd w=1u l=154u  ; next stage's attenuator, 40 + 20 + 40 kohm
xatt2 at1 at2 0 rppd w=1u l=77u
xatt3 at2 b 0 rppd w=1u l=154u
xwa a 0 cparasitic c=50f
xwb b 0 cparasitic c=50f

* OFFSET STEP
xmn4 os nl 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u  ; 1 uA
xmn5 a gate os 0 sg13_hv_nmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
vstep step 0 pulse(0 {vdd} {tstep} 10n 10n 1 2)
.param tstep=20u
rstep step gate 1k

* LOOP BREAK
* Shorts in the transient. For the AC run the inductors are raised and the
* capacitors shorted, so the correction current returns through vra/vrb while
* the test current enters the followers.
lba ca ap 1n
lbb cb an 1n
cba ca ra 1e-18
cbb cb rb 1e-18
vra ra 0 0
vrb rb 0 0
iia 0 ap dc 0 ac 0.5
iib 0 an dc 0 ac -0.5

* DEVICE UNDER TEST
x1 vdds 0 a b ib ca cb tq_servo

.control
* OFFSET STEP RESPONSE
save v(a) v(b) i(vblock)
tran 50n 220u 0 50n
let vd = v(a) - v(b)
meas tran vfin avg vd from=200u to=220u
meas tran vpre avg vd from=15u to=20u
let idd_ua = i(vblock)[length(i(vblock)) - 1]*1e6
let err = vd - vfin
meas tran first min err from=20u to=220u

* A pair that the step moves by less than 1 mV is latched, or the step is lost.
* Its ratio and settling time mean nothing and are left out, so their rows read
* as not measured, while the residual that shows the latch is still printed. The
* run is not ended there because a voided run would give the residual no value.
set moved = 0
if first < -1m
  set moved = 1
* SETTLING
* Settling runs from the step edge to the last time the error leaves a band of
* 10 % of the first excursion, and the final-value window must lie inside that band.
  let thr = -0.1*first
  let aerr = abs(err)
  meas tran atail max aerr from=200u to=220u
  if atail >= thr
    echo "error: servo: the error is outside the settling band over the final-value window"
    quit 1
  end
  let tlast = 0
  meas tran tlast when aerr=$&thr cross=last from=20u to=220u
  if tlast <= 20u
    echo "error: servo: the error never crosses the settling band"
    quit 1
  end
  let settle_us = (tlast - 20u)*1e6

* DECAY RATIO
* The second excursion is the largest error after the first rising zero crossing
* that follows the half-way point. A search for that crossing ends at 200 us, where
* the final-value window starts. When it finds none, the error must have stayed
* below zero to 200 us, and the ratio is 0.
  let half = first/2
  let thalf = 0
  meas tran thalf when err=$&half fall=1 from=20u to=220u
  if thalf <= 20u
    echo "error: servo: the error never falls through half the first excursion"
    quit 1
  end
  meas tran below max err from=$&thalf to=200u
  if below < 0
    let decay = 0
  else
    let tzero = 0
    meas tran tzero when err=0 rise=1 from=$&thalf to=200u
    if tzero <= thalf
      echo "error: servo: the error reaches zero without a rising crossing"
      quit 1
    end
    meas tran second max err from=$&tzero to=220u
    let decay = second/abs(first)
  end
  set decay_text = "$&decay"
  set settle_text = "$&settle_us"
else
  echo "servo: the offset step moved the pair by less than 1 mV, no decay ratio or settling time"
end
let residual_mv = vfin*1e3
let residual_pre_mv = vpre*1e3
set residual_text = "$&residual_mv"
set residual_pre_text = "$&residual_pre_mv"
set idd_text = "$&idd_ua"
set vpre_text = "$&vpre"

* RING SIGNAL
* 100 mVpp differential at 1 MHz on the sensed pair, without the offset step.
* The change of the averaged difference over the last 20 cycles is the rectified offset.
alterparam amp=5m
alterparam tstep=1
reset
save v(a) v(b)
tran 5n 80u 0 5n
let vd = v(a) - v(b)
meas tran vsig avg vd from=60u to=80u
let rectify_mv = (vsig - $vpre_text)*1e3
set rectify_text = "$&rectify_mv"

* LOOP GAIN
alterparam amp=0
alterparam tstep=20u
reset
alter lba = 1e6
alter lbb = 1e6
alter cba = 1
alter cbb = 1
save v(a) v(b) i(vra) i(vrb)
ac dec 50 10 10meg
let loop = -(i(vra) - i(vrb))
let mag = abs(loop)
let ph = 180/pi*cph(loop)
let peak = vecmax(mag)
echo "loop_gain_peak = $&peak"

* A loop whose gain stays below unity (a latched pair) has no unity-gain
* frequency, and its two figures are left out as above.
set crossed = 0
if peak >= 1
  set crossed = 1
  let fu = 0
  meas ac fu when mag=1 fall=1
  if fu <= 0
    echo "error: servo: the loop gain has no falling unity crossing"
    quit 1
  end
  meas ac phu find ph at=$&fu
  let fu_khz = fu/1e3
  let pm_deg = 180 + phu
else
  echo "servo: the loop gain stays below unity, no unity-gain frequency"
end

if $moved = 1
  echo "decay_ratio = $decay_text"
  echo "settle_us = $settle_text"
end
echo "residual_mv = $residual_text"
echo "residual_start_mv = $residual_pre_text"
echo "rectify_mv = $rectify_text"
if $crossed = 1
  echo "fu_khz = $&fu_khz"
  echo "pm_deg = $&pm_deg"
end
echo "idd_ua = $idd_text"
.endc
.end
