gain stage at full and lowest gain current

* SUPPLIES
Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vbench vbench 0 {vdd}

* BIAS REFERENCES
* The references are V/R through a kit rppd, as in the bias cell, so they follow the resistor corner.
Vztat zset 0 0.104  ; 2 uA through 52 kohm
Xrz zset zsense 0 rppd w=1u l=200u
Vzsense zsense 0 0
Bptat pset 0 V=0.104*(temper+273.15)/300.15
Xrp pset psense 0 rppd w=1u l=200u
Vpsense psense 0 0
Fz zdiode 0 Vzsense 1
Fp pdiode 0 Vpsense 1
Xmzd zdiode zdiode vbench vbench sg13_hv_pmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xmz1 ib1 zdiode vbench vbench sg13_hv_pmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xmz2 ib2 zdiode vbench vbench sg13_hv_pmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xmpd pdiode pdiode vbench vbench sg13_hv_pmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xmz3 izr1 zdiode vbench vbench sg13_hv_pmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xmz4 izr2 zdiode vbench vbench sg13_hv_pmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xmp1 ibc1 pdiode vbench vbench sg13_hv_pmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xmp2 ibc2 pdiode vbench vbench sg13_hv_pmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u

* GAIN CURRENT
* Each stage takes ig from an amplitude loop held at one end of its clamped range. The first sees
* no amplitude and rests at full I_G, the second sees 100 mV DC on its I detector and rests at the low end.
Xd1 vbench vbench dtop 0 npn13G2 Nx=1
Xrl dtop ring 0 rppd w=1u l=288u  ; 75 kohm, 0.45 V at 6 uA
Iring ring 0 6u
Voff ringhigh ring 0.1
Xren vbench enable 0 rppd w=1u l=3.85u  ; en held high through 1 kohm
Xagc1 vbench 0 ring ring ring ring izr1 ibc1 enable ig1 spare1 tq_agc
Xagc2 vbench 0 ringhigh ring ring ring izr2 ibc2 enable ig2 spare2 tq_agc
Xs1 spare1 spare1 0 0 sg13_hv_nmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u  ; the other gain stage's diode
Xs2 spare2 spare2 0 0 sg13_hv_nmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u

* INPUT LEVEL
* Three V_BE below vdd, the all-pass output level
Iapf gdc 0 6u
Xl1 vbench vbench l1 0 npn13G2 Nx=1
Xl2 l1 l1 l2 0 npn13G2 Nx=1
Xl3 l2 l2 gdc 0 npn13G2 Nx=1

* SOURCES
Vsp sp gdc dc 0 ac 0.5 sin(0 5m 1Meg)
Vsn sn gdc dc 0 ac 0.5 180 sin(0 -5m 1Meg)
Xrs1 sp inp 0 rppd w=1u l=15.4u  ; 4 kohm, the all-pass output resistance
Xrs2 sn inn 0 rppd w=1u l=15.4u
Xwi1 inp 0 cparasitic c=20f  ; input wiring
Xwi2 inn 0 cparasitic c=20f

* STAGES
X1 vdd1 0 inp inn ig1 ib1 adjp1 adjn1 p1 n1 tq_gain  ; follower sources left to the stage alone, no servo here
X2 vdd2 0 inp inn ig2 ib2 adjp2 adjn2 p2 n2 tq_gain

* LOADS
* The next all-pass attenuator (40 k + 20 k + 40 k) and the ring wiring
Xa1 p1 a1 0 rppd w=1u l=153.8u
Xa2 a1 b1 0 rppd w=1u l=76.9u
Xa3 b1 n1 0 rppd w=1u l=153.8u
Xcp1 p1 0 cparasitic c=50f
Xcn1 n1 0 cparasitic c=50f
Xa4 p2 a2 0 rppd w=1u l=153.8u
Xa5 a2 b2 0 rppd w=1u l=76.9u
Xa6 b2 n2 0 rppd w=1u l=153.8u
Xcp2 p2 0 cparasitic c=50f
Xcn2 n2 0 cparasitic c=50f

* The Sparse solver, not the configuration's KLU: with KLU the operating point of mismatch
* sample 11 at tt met a singular matrix and failed (make model at 8cf3e5d); a scratch run
* of that deck on Sparse solved it (23 s), and so did make model at a908c2c for all 50.
* A block this small gains nothing from KLU.
.option method=gear sparse

.control
save v(p1) v(n1) v(p2) v(n2) v(x1.top) v(x2.top) v(ig1) v(ig2) i(vdd1) v(xagc1.filter) v(xagc2.filter)
save v(x1.emitp) v(x1.emitn) v(x2.emitp) v(x2.emitn)

* SMALL-SIGNAL GAIN
op
let full_filter = v(xagc1.filter)
let low_filter = v(xagc2.filter)
echo "filter_full_v = $&full_filter"
echo "filter_min_v = $&low_filter"
if full_filter > low_filter - 0.5
  echo "the gain currents did not reach the two ends of the steering range"
  quit 1
end
ac lin 1 1Meg 1Meg
let full = mag(v(p1)-v(n1))
let lowest = mag(v(p2)-v(n2))
let phase = 180/pi*cph(v(p1)-v(n1))
echo "gain_full = $&full"
echo "gain_min = $&lowest"
echo "phase_full_deg = $&phase"

* LEVELS, SUPPLY AND DISTORTION AT 20 MVPP IN
tran 2n 8u 0 2n
linearize
let window = time ge 4u
let frac = mean(window)
let ring = mean(window*v(p1))/frac
let load = mean(window*(v(x1.top)-v(p1)))/frac
let load_min = mean(window*(v(x2.top)-v(p2)))/frac
let idd = -1e6*mean(window*i(vdd1))/frac
let port_full = mean(window*v(ig1))/frac
let port_min = mean(window*v(ig2))/frac
echo "vring_v = $&ring"
echo "vl_v = $&load"
echo "vl_min_v = $&load_min"
echo "idd_ua = $&idd"
echo "ig_port_v = $&port_full"
echo "ig_port_min_v = $&port_min"
let out = v(p1)-v(n1)
let w0 = 2*pi*1e6
let a1 = mean(window*out*cos(w0*time))/frac
let b1 = mean(window*out*sin(w0*time))/frac
let harm = 0
let k = 2
while k le 5
  let ak = mean(window*out*cos(k*w0*time))/frac
  let bk = mean(window*out*sin(k*w0*time))/frac
  let harm = harm + ak^2 + bk^2
  let k = k + 1
end
let thd = 100*sqrt(harm/(a1^2+b1^2))
echo "thd_pct = $&thd"

* V_CE OF THE PAIRS
let vce = vector(4)
let vce[0] = vecmax(v(n1)-v(x1.emitp))
let vce[1] = vecmax(v(p1)-v(x1.emitn))
let vce[2] = vecmax(v(n2)-v(x2.emitp))
let vce[3] = vecmax(v(p2)-v(x2.emitn))
let low = vector(4)
let low[0] = vecmin(v(n1)-v(x1.emitp))
let low[1] = vecmin(v(p1)-v(x1.emitn))
let low[2] = vecmin(v(n2)-v(x2.emitp))
let low[3] = vecmin(v(p2)-v(x2.emitn))
let vcemax = vecmax(vce)
let vcemin = vecmin(low)
echo "vce_max_v = $&vcemax"
echo "vce_min_v = $&vcemin"
.endc
.end
