output buffer into 2 pF at the ring level

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* BIAS REFERENCE
* The PTAT reference is V/R through a kit rppd, so it follows the resistor corner.
Bptat pset 0 V=0.104*(temper+273.15)/300.15  ; 2 uA at 27 C
Xrp pset psense 0 rppd w=1u l=200u
Vpsense psense 0 0
Fp pdiode 0 Vpsense 1
Xmpd pdiode pdiode vbench vbench sg13_hv_pmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xmp1 ib pdiode vbench vbench sg13_hv_pmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u

* RING LEVEL
Xd1 vbench vbench dtop 0 npn13G2 Nx=1
Xrl dtop ring 0 rppd w=1u l=288u  ; 75 kohm, 0.45 V at 6 uA
Iring ring 0 6u

* SOURCES
Vsp sp ring dc 0 sin(0 25m 1Meg)
Vsn sn ring dc 0 sin(0 -25m 1Meg)
Xrs1 sp inp 0 rppd w=1u l=92.3u  ; 24 kohm source
Xrs2 sn inn 0 rppd w=1u l=92.3u

* BUFFER AND LOADS
X1 vdd 0 inp inn ib outp outn tq_buf
Xc1 outp 0 cap_cmim w=36.5u l=36.5u  ; 2 pF
Xc2 outn 0 cap_cmim w=36.5u l=36.5u

.control
save v(sp) v(sn) v(outp) v(outn) v(x1.collp) v(x1.colln) i(vdd)
tran 5n 20u 0 5n
linearize
let window = time ge 10u
let frac = mean(window)

* GAIN AND DISTORTION
let vin = v(sp)-v(sn)
let vout = v(outp)-v(outn)
let w0 = 2*pi*1e6
let ai = mean(window*vin*cos(w0*time))/frac
let bi = mean(window*vin*sin(w0*time))/frac
let a1 = mean(window*vout*cos(w0*time))/frac
let b1 = mean(window*vout*sin(w0*time))/frac
let gain = sqrt((a1^2+b1^2)/(ai^2+bi^2))
let harm = 0
let k = 2
while k le 5
  let ak = mean(window*vout*cos(k*w0*time))/frac
  let bk = mean(window*vout*sin(k*w0*time))/frac
  let harm = harm + ak^2 + bk^2
  let k = k + 1
end
let thd = 100*sqrt(harm/(a1^2+b1^2))
echo "gain = $&gain"
echo "thd_pct = $&thd"

* SUPPLY AND V_CE
let idd = -1e6*mean(window*i(vdd))/frac
let vce = vector(2)
let vce[0] = vecmax(window*(v(x1.collp)-v(outp)))
let vce[1] = vecmax(window*(v(x1.colln)-v(outn)))
let low = vector(2)
let low[0] = vecmin(v(x1.collp)-v(outp)+10*(1-window))
let low[1] = vecmin(v(x1.colln)-v(outn)+10*(1-window))
let vcemax = vecmax(vce)
let vcemin = vecmin(low)
echo "idd_ua = $&idd"
echo "vce_max_v = $&vcemax"
echo "vce_min_v = $&vcemin"
.endc
.end
