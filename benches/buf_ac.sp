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
Xmp1 ib pdiode vbench vbench sg13_hv_pmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u  ; ibo1
Xmp2 ib pdiode vbench vbench sg13_hv_pmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u  ; ibo2

* RING LEVEL
Xd1 vbench vbench dtop 0 npn13G2 Nx=1
Xrl dtop ring 0 rppd w=1u l=288u  ; 75 kohm, 0.45 V at 6 uA
Iring ring 0 6u

* SOURCES
* Q lags I by 90 degrees, as at the ring nodes.
Vsip sip ring dc 0 sin(0 25m 1Meg 0 0 0)
Vsin sin ring dc 0 sin(0 -25m 1Meg 0 0 0)
Vsqp sqp ring dc 0 sin(0 25m 1Meg 0 0 -90)
Vsqn sqn ring dc 0 sin(0 -25m 1Meg 0 0 -90)
Xrs1 sip inp_i 0 rppd w=1u l=92.3u  ; 24 kohm source
Xrs2 sin inn_i 0 rppd w=1u l=92.3u
Xrs3 sqp inp_q 0 rppd w=1u l=92.3u
Xrs4 sqn inn_q 0 rppd w=1u l=92.3u

* BUFFER AND LOADS
X1 vdd 0 inp_i inn_i inp_q inn_q ib outp_i outn_i outp_q outn_q tq_buf
Xc1 outp_i 0 cap_cmim w=36.5u l=36.5u  ; 2 pF
Xc2 outn_i 0 cap_cmim w=36.5u l=36.5u
Xc3 outp_q 0 cap_cmim w=36.5u l=36.5u
Xc4 outn_q 0 cap_cmim w=36.5u l=36.5u

.control
save v(sip) v(sin) v(sqp) v(sqn) v(outp_i) v(outn_i) v(outp_q) v(outn_q)
+ v(x1.collp_i) v(x1.colln_i) v(x1.collp_q) v(x1.colln_q) i(vdd)
tran 5n 20u 0 5n
linearize
let window = (time ge 10u)*(time lt 20u)  ; ten whole cycles, the end point left out
let frac = mean(window)
let w0 = 2*pi*1e6

* GAIN, LAG AND DISTORTION, I THEN Q
let vin_i = v(sip)-v(sin)
let vout_i = v(outp_i)-v(outn_i)
let vin_q = v(sqp)-v(sqn)
let vout_q = v(outp_q)-v(outn_q)
foreach side i q
  let vin = vin_$side
  let vout = vout_$side
  let ai = mean(window*vin*cos(w0*time))/frac
  let bi = mean(window*vin*sin(w0*time))/frac
  let a1 = mean(window*vout*cos(w0*time))/frac
  let b1 = mean(window*vout*sin(w0*time))/frac
  let gain = sqrt((a1^2+b1^2)/(ai^2+bi^2))
  let lag = 180/pi*atan((ai*b1-bi*a1)/(ai*a1+bi*b1))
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
  echo "lag_deg = $&lag"
  let lag_$side = lag
  echo "thd_pct = $&thd"
end

* Q lagging more reads as a positive I/Q phase error at the pins
let skew = lag_q - lag_i
echo "lag_skew_deg = $&skew"

* OUTPUT LEVEL
let cm = mean(window*(v(outp_i)+v(outn_i)+v(outp_q)+v(outn_q)))/(4*frac)
echo "out_cm_v = $&cm"

* SUPPLY AND V_CE
let idd = -1e6*mean(window*i(vdd))/frac
let vce = vector(4)
let vce[0] = vecmax(window*(v(x1.collp_i)-v(outp_i)))
let vce[1] = vecmax(window*(v(x1.colln_i)-v(outn_i)))
let vce[2] = vecmax(window*(v(x1.collp_q)-v(outp_q)))
let vce[3] = vecmax(window*(v(x1.colln_q)-v(outn_q)))
let low = vector(4)
let low[0] = vecmin(v(x1.collp_i)-v(outp_i)+10*(1-window))
let low[1] = vecmin(v(x1.colln_i)-v(outn_i)+10*(1-window))
let low[2] = vecmin(v(x1.collp_q)-v(outp_q)+10*(1-window))
let low[3] = vecmin(v(x1.colln_q)-v(outn_q)+10*(1-window))
let vcemax = vecmax(vce)
let vcemin = vecmin(low)
echo "idd_ua = $&idd"
echo "vce_max_v = $&vcemax"
echo "vce_min_v = $&vcemin"
.endc
.end
