tq_idac code sweep at a fixed tail voltage

Vdd vdd 0 {vdd}
Vdac vdd_dac 0 {vdd}

* REFERENCE MIRROR
Iref reference 0 5u
Xrefd reference reference vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xrefo ipfm reference vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Vipf ipfm ipf 0

* TRIM INPUTS
Vt0 source0 0 0
Vt1 source1 0 0
Vt2 source2 0 0
Vt3 source3 0 0
Vt4 source4 0 0
Rt0 source0 trim0 1k
Rt1 source1 trim1 1k
Rt2 source2 trim2 1k
Rt3 source3 trim3 1k
Rt4 source4 trim4 1k

* TAILS HELD AT 1.2 V
Vif1 if1 0 1.2
Vif2 if2 0 1.2

Xdac vdd_dac 0 trim0 trim1 trim2 trim3 trim4 ipf if1 if2 tq_idac

.control
setplot const
let high = 0
op
let const.high[0] = v(vdd)
setplot const
let current1 = vector(32) * 0
let current2 = vector(32) * 0
let supply = vector(32) * 0
let reference = vector(32) * 0
let code = 0
while code < 32
  let rest = code
  let weight = 16
  let bit = 4
  while bit ge 0
    let level = 0
    if rest ge weight
      let level = high
      let rest = rest - weight
    end
    alter vt$&bit dc = $&level
    let weight = weight / 2
    let bit = bit - 1
  end
  op
  let const.current1[code] = 0 - i(vif1)
  let const.current2[code] = 0 - i(vif2)
  let const.supply[code] = 0 - i(vdac)
  let const.reference[code] = i(vipf)
  setplot const
  let code = code + 1
end

* FIGURES
let mid1 = (current1[15] + current1[16]) / 2
let mid2 = (current2[15] + current2[16]) / 2
let low1 = 100 * (current1[0] / mid1 - 1)
let low2 = 100 * (current2[0] / mid2 - 1)
let high1 = 100 * (current1[31] / mid1 - 1)
let high2 = 100 * (current2[31] / mid2 - 1)
let low_pct = low1
if low2 > low1
  let low_pct = low2
end
let high_pct = high1
if high2 < high1
  let high_pct = high2
end
let step1 = vecmax(abs(current1[1, 31] - current1[0, 30])) / mid1 * 100
let step2 = vecmax(abs(current2[1, 31] - current2[0, 30])) / mid2 * 100
let step_pct = step1
if step2 > step1
  let step_pct = step2
end
let ratio = 100 * (current1 / current2 - 1)
let match_pct = vecmax(ratio)
if abs(vecmin(ratio)) > abs(match_pct)
  let match_pct = vecmin(ratio)
end
let if_code14_ua = current1[14] / 1u
let if_code16_ua = current1[16] / 1u
let if_code0_ua = current1[0] / 1u
let if_code31_ua = current1[31] / 1u
let idd_code14_ua = supply[14] / 1u

if (mid1 < 1u) or (mid2 < 1u)
  echo "idac: no output current"
  quit 1
end
if reference[16] < 1u
  echo "idac: no reference current"
  quit 1
end
echo "low_pct = $&low_pct"
echo "high_pct = $&high_pct"
echo "step_pct = $&step_pct"
echo "if_code14_ua = $&if_code14_ua"
echo "if_code16_ua = $&if_code16_ua"
echo "if_code0_ua = $&if_code0_ua"
echo "if_code31_ua = $&if_code31_ua"
echo "match_pct = $&match_pct"
echo "idd_code14_ua = $&idd_code14_ua"
let ratio_code16_pct = ratio[16]
echo "ratio_code16_pct = $&ratio_code16_pct"
let ipf_ua = reference[16] / 1u
echo "ipf_ua = $&ipf_ua"

* EVERY CODE
let code = 0
while code < 32
  let value1 = current1[code] / 1u
  let value2 = current2[code] / 1u
  echo "if1_code{$&code}_ua = $&value1"
  echo "if2_code{$&code}_ua = $&value2"
  let code = code + 1
end
.endc

.end
