tq_apf small-signal bench
.option method=gear

vdd vdd 0 {vdd}
vblock vdd vdda 0

* BIAS REFERENCES
* PTAT references are scaled from their 27 C values with the bench temperature.
bib pib 0 i=2u*(temper+273.15)/300.15
xmp1 pib pib vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
xmp2 ib pib vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
bif vdd nif i=13.2u*(temper+273.15)/300.15
xmn1 nif nif 0 0 sg13_hv_nmos w=20u l=20u ng=1 as=7.6p ad=7.6p ps=40.76u pd=40.76u  ; 400 um2, 0.2 % sigma
vif tail tailm 0
xmn2 tailm nif 0 0 sg13_hv_nmos w=20u l=20u ng=1 as=7.6p ad=7.6p ps=40.76u pd=40.76u

* GAIN STAGE STAND-IN
* Ring nodes hang 45 kohm below a shared diode and are sunk by 10 uA each, so the
* inputs sit at the ring's DC level and see the gain stage's source impedance.
xql1 vdd vdd load 0 npn13G2 Nx=1
xql2 vdd vdd load 0 npn13G2 Nx=1
xql3 vdd vdd load 0 npn13G2 Nx=1
xql4 vdd vdd load 0 npn13G2 Nx=1
xql5 vdd vdd load 0 npn13G2 Nx=1
xql6 vdd vdd load 0 npn13G2 Nx=1
xql7 vdd vdd load 0 npn13G2 Nx=1
xql8 vdd vdd load 0 npn13G2 Nx=1
xql9 vdd vdd load 0 npn13G2 Nx=1
xql10 vdd vdd load 0 npn13G2 Nx=1
xql11 vdd vdd load 0 npn13G2 Nx=1
xql12 vdd vdd load 0 npn13G2 Nx=1
vsp load srcp dc 0 ac 0.5 sin(0 {amp} 1meg)
vsn load srcn dc 0 ac 0.5 180 sin(0 {-amp} 1meg)
.param amp=0
xrp srcp inp 0 rppd w=1u l=174u  ; 45 kohm
xrn srcn inn 0 rppd w=1u l=174u
bl vdd nl i=10u
xmn3 nl nl 0 0 sg13_hv_nmos w=20u l=20u ng=1 as=7.6p ad=7.6p ps=40.76u pd=40.76u
xmn4 inp nl 0 0 sg13_hv_nmos w=20u l=20u ng=1 as=7.6p ad=7.6p ps=40.76u pd=40.76u
xmn5 inn nl 0 0 sg13_hv_nmos w=20u l=20u ng=1 as=7.6p ad=7.6p ps=40.76u pd=40.76u
xwp inp 0 cparasitic c=50f
xwn inn 0 cparasitic c=50f

* DEVICE UNDER TEST
x1 vdda 0 inp inn tail ib outp outn tq_apf

* GAIN STAGE FOLLOWER GATES
bfl pfl 0 i=4u
xmp3 pfl pfl vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
xmp4 fp pfl vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
xmp5 fn pfl vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
xmp6 0 outp fp fp sg13_hv_pmos w=10u l=1u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
xmp7 0 outn fn fn sg13_hv_pmos w=10u l=1u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
xwg outp 0 cparasitic c=50f
xwf outn 0 cparasitic c=50f

.control
* SUPPLY CURRENT
save i(vblock) i(vif)
tran 20n 5u
let idd_ua = i(vblock)[length(i(vblock)) - 1]*1e6
set idd_text = "$&idd_ua"
let if_ua = i(vif)[length(i(vif)) - 1]*1e6
set if_text = "$&if_ua"

* OPERATING POINT
save all
op
let vce = unitvec(12)
let vce[0] = v(x1.e) - v(tail)
let vce[1] = v(x1.d) - v(tail)
let vce[2] = v(vdda) - v(x1.dm)
let vce[3] = v(x1.dm) - v(x1.d)
let vce[4] = v(vdda) - v(x1.em)
let vce[5] = v(x1.em) - v(x1.e)
let vce[6] = v(x1.c11) - v(x1.lp)
let vce[7] = v(x1.c12) - v(x1.ln)
let vce[8] = v(outp) - v(x1.t)
let vce[9] = v(outn) - v(x1.t)
let vce[10] = v(x1.c9) - v(outp)
let vce[11] = v(x1.c10) - v(outn)
let vce_max = vecmax(vce)
let vce_min = vecmin(vce)
set vce_max_text = "$&vce_max"
set vce_min_text = "$&vce_min"
print vce
print v(inp) v(tail) v(x1.d) v(outp) v(x1.t) v(x1.lp) v(ib)

* SMALL SIGNAL
save v(inp) v(inn) v(outp) v(outn) v(x1.ap) v(x1.an)
ac dec 100 100 100meg
let att = (v(x1.ap) - v(x1.an)) / (v(inp) - v(inn))
let att_dc = real(att[0])
let h = (v(outp) - v(outn)) / (v(inp) - v(inn)) / att_dc
let ph = 180/pi*cph(h)
let mag = abs(h)
let f90_hz = -1
let gain_f90 = -1
meas ac f90_hz when ph=-90
meas ac gain_f90 find mag when ph=-90
meas ac phase_1mhz_deg find ph at=1e6
let dc_gain = real(h[0])
let f90_mhz = f90_hz/1e6

if f90_hz < 0 or gain_f90 < 0
  echo "apf_ac: no -90 degree crossing"
  quit 1
end
set dc_gain_text = "$&dc_gain"
set att_text = "$&att_dc"
set f90_text = "$&f90_mhz"

* WORKING AMPLITUDE
* The source is 95 mV peak differential, which puts about 100 mVpp on the pins.
* Ten whole cycles after 5 us are resampled and fitted harmonic by harmonic.
alterparam amp=47.5m
reset
save v(inp) v(inn) v(outp) v(outn)
tran 2n 15u 5u 2n
linearize v(inp) v(inn) v(outp) v(outn)
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let wt = 2*pi*1e6*(time - time[0])
let ci = 2*mean(vin*cos(wt))
let si = 2*mean(vin*sin(wt))
let co = 2*mean(vout*cos(wt))
let so = 2*mean(vout*sin(wt))
let in_mvpp = 2e3*sqrt(ci^2 + si^2)
let h1 = sqrt(co^2 + so^2)
let re = co*ci + so*si
let im = co*si - so*ci
if im >= 0
  echo "apf_ac: output does not lag the input at 1 MHz"
  quit 1
end
let phase_big = -90 + 180/pi*atan(re/(-im))
let hsum = 0
foreach k 2 3 4 5 6 7
  let ck = 2*mean(vout*cos($k*wt))
  let sk = 2*mean(vout*sin($k*wt))
  let hsum = hsum + ck^2 + sk^2
end
let thd = 100*sqrt(hsum)/h1

echo "dc_gain = $dc_gain_text"
echo "att_ratio = $att_text"
echo "f90_mhz = $f90_text"
echo "idd_ua = $idd_text"
echo "if_ua = $if_text"
echo "vce_max_v = $vce_max_text"
echo "vce_min_v = $vce_min_text"
echo "in_mvpp = $&in_mvpp"
echo "phase_1mhz_100mvpp_deg = $&phase_big"
echo "thd_pct = $&thd"
.endc
.end
