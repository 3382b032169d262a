tq_bias start-up from a supply ramp and from en, step response of the bias loop

* SUPPLY RAMP WITH EN TIED HIGH
Vramp ramp_source 0 pwl(0 0 10u {vdd})
Rramp ramp_source vdd_ramp 1
Renramp vdd_ramp en_ramp 1k
Xramp vdd_ramp 0 en_ramp ipf_ramp iba1_ramp iba2_ramp ibg1_ramp ibg2_ramp ibs1_ramp ibs2_ramp ibc_ramp ibo1_ramp ibo2_ramp izr_ramp tq_bias

* LOADS WITH AMMETERS
Vmipf ipf_ramp ipf_load 0
Xlipf ipf_load ipf_load 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Vmiba1 iba1_ramp iba1_load 0
Xliba1 iba1_load iba1_load 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Vmiba2 iba2_ramp iba2_load 0
Xliba2 iba2_load iba2_load 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Vmibg1 ibg1_ramp ibg1_load 0
Xlibg1 ibg1_load ibg1_load 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Vmibg2 ibg2_ramp ibg2_load 0
Xlibg2 ibg2_load ibg2_load 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Vmibs1 ibs1_ramp ibs1_load 0
Xlibs1 ibs1_load ibs1_load 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Vmibs2 ibs2_ramp ibs2_load 0
Xlibs2 ibs2_load ibs2_load 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Vmibc ibc_ramp ibc_load 0
Xlibc ibc_load ibc_load 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Vmibo1 ibo1_ramp ibo1_load 0
Xlibo1 ibo1_load ibo1_load 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Vmibo2 ibo2_ramp ibo2_load 0
Xlibo2 ibo2_load ibo2_load 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Vmizr izr_ramp izr_load 0
Xlizr izr_load izr_load 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

* LOOP STEP
* The step pulls 0.1 uA out of the mirror gate line (flattened name xramp.pgate) through 1 Mohm once the cell has settled.
Iinject inject 0 pwl(0 0 40u 0 40.01u 0.1u)
Rinject xramp.pgate inject 1Meg

* EN RISING AT A STEADY SUPPLY
Vsteady vdd_steady 0 {vdd}
Venable enable_source 0 pwl(0 0 5u 0 5.01u {vdd})
Renable enable_source en_steady 1k
Xsteady vdd_steady 0 en_steady ipf_steady iba1_steady iba2_steady ibg1_steady ibg2_steady ibs1_steady ibs2_steady ibc_steady ibo1_steady ibo2_steady izr_steady tq_bias
Vmsteady ipf_steady ipf_steady_load 0
Xlsteady ipf_steady_load ipf_steady_load 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xliba1_steady iba1_steady iba1_steady 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xliba2_steady iba2_steady iba2_steady 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xlibg1_steady ibg1_steady ibg1_steady 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xlibg2_steady ibg2_steady ibg2_steady 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xlibs1_steady ibs1_steady ibs1_steady 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xlibs2_steady ibs2_steady ibs2_steady 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xlibc_steady ibc_steady ibc_steady 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xlibo1_steady ibo1_steady ibo1_steady 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xlibo2_steady ibo2_steady ibo2_steady 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xlizr_steady izr_steady izr_steady 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

* The Sparse solver, not the configuration's KLU: with KLU the operating point of this
* deck met a singular matrix and failed at slow_cold (whole CI run of 3aa7f69), and a
* cell this small gains nothing from it.
.option method=gear sparse
.save i(vramp) i(vsteady) i(vmsteady) i(vmipf) i(vmiba1) i(vmiba2) i(vmibg1) i(vmibg2) i(vmibs1)
.save i(vmibs2) i(vmibc) i(vmibo1) i(vmibo2) i(vmizr)
.save v(xramp.base) v(xramp.coll2) v(xramp.emit2) v(xramp.cascfoot) v(xramp.vbecoll)

.control
tran 10n 80u 0 10n
let t = time
let ipf = i(vmipf)
let steady = i(vmsteady)
let first = (t ge 20u) and (t lt 20.1u)
let settled = (t ge 39u) and (t lt 40u)
let tail = t ge 79u
let ipf_first = vecmax(first * ipf)
let ipf_final = vecmax(settled * ipf)
let ipf_end = vecmax(tail * ipf)
let steady_first = vecmax(first * steady)
let steady_final = vecmax(settled * steady)

* ZERO-CURRENT GUARD
if (ipf_final < 1u) or (ipf_first < 0.9 * ipf_final) or (steady_final < 1u) or (steady_first < 0.9 * steady_final)
  echo "bias: the cell did not start"
  quit 1
end

* START-UP TIMES
let ramp_late = (abs(ipf / ipf_final - 1) gt 0.05) and (t lt 39u)
let startup = vecmax(ramp_late * t) / 1u
let en_late = (abs(steady / steady_final - 1) gt 0.05) and (t lt 39u)
let startup_en = (vecmax(en_late * t) - 5u) / 1u
let enable_off = vecmax(((t gt 4u) and (t lt 5u)) * abs(i(vsteady))) / 1n

* STEP RESPONSE
let error = ipf - ipf_end
let before = (t gt 39.9u) and (t le 40u)
let initial = vecmax(before * error) + vecmin(before * error)
let direction = initial / abs(initial)
let after = t gt 40.01u
let overshoot = vecmax(after * (0 - direction) * error)
if abs(initial) < 0.01 * ipf_end
  echo "bias: the step did not move ipf"
  quit 1
end
let decay = 0
if overshoot > 0
  let decay = overshoot / abs(initial)
end

* SETTLED FIGURES
let outside = 9 * (1 - settled)
let vce_q1 = v(xramp.base)
let vce_q2 = v(xramp.coll2) - v(xramp.emit2)
let vce_q4 = v(xramp.cascfoot)
let vce_qa = v(xramp.vbecoll)
let vce = vecmax(settled * vce_q1)
let vce_min = vecmin(vce_q1 + outside)
foreach device vce_q2 vce_q4 vce_qa
  let high = vecmax(settled * $device)
  let low = vecmin($device + outside)
  if high > vce
    let vce = high
  end
  if low < vce_min
    let vce_min = low
  end
end
let idd = vecmax(settled * abs(i(vramp))) / 1u
let outputs = i(vmipf) + i(vmiba1) + i(vmiba2) + i(vmibg1) + i(vmibg2) + i(vmibs1) + i(vmibs2) + i(vmibc) + i(vmibo1) + i(vmibo2) + i(vmizr)
let iout = vecmax(settled * outputs) / 1u
let izr = vecmax(settled * i(vmizr)) / 1u
let ibg = vecmax(settled * i(vmibg1)) / 1u
let iba = vecmax(settled * i(vmiba1)) / 1u
let ipf_ua = ipf_final / 1u

echo "ipf_ua = $&ipf_ua"
echo "startup_us = $&startup"
echo "startup_en_us = $&startup_en"
echo "decay_ratio = $&decay"
echo "vce_max_v = $&vce"
echo "vce_min_v = $&vce_min"
echo "idd_ua = $&idd"
echo "iout_ua = $&iout"
echo "izr_ua = $&izr"
echo "ibg_ua = $&ibg"
echo "iba_ua = $&iba"
echo "idd_off_na = $&enable_off"
.endc

.end
