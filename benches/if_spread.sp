* if_spread: absolute I_F of both stages at codes 0, 16 and 31, bias and mirror in the ring
.include $ROOT/spice/tq_gain.spice
.include $ROOT/spice/tq_servo.spice
.include $ROOT/spice/tq_agc.spice
.include $ROOT/spice/tq_buf.spice

* RING WITH I_F PROBES
* tq_top with its core opened into tq_idac and the two tq_apf, and a 0 V probe in each
* I_F line. At DC the drawn core differs from these schematics only by its wire
* capacitance.
* The ring's DC loop is opened: each ring node is held at the ring's balanced level at tt
* (vring, the ophint bench's operating point) through 1 kohm, against the gain stages'
* 36 kohm loads. Every block stays in place and loads the bias cell as in the ring, and
* the tails sit at the ring's own voltages. With the loop closed, the operating point missed
* in a third of the mismatch samples once the bias cell had its 64:256 arrays, whatever
* start values, gmin or solver were tried (doc/failures.md).
.subckt ring_if_probe vdd vss en trim0 trim1 trim2 trim3 trim4 ip in qp qn
Xbias vdd vss en ipf iba1 iba2 ibg1 ibg2 ibs1 ibs2 ibc ibo ibo izr tq_bias
Xidac vdd vss trim0 trim1 trim2 trim3 trim4 ipf if1 if2 tq_idac
Vprobe1 tail1 if1 0
Vprobe2 tail2 if2 0
Xapf1 vdd vss a b tail1 iba1 g1 f1 tq_apf
Xapf2 vdd vss m n tail2 iba2 g2 f2 tq_apf
Xgain1 vdd vss g1 f1 ig1 ibg1 adj1p adj1n m n tq_gain
Xgain2 vdd vss g2 f2 ig2 ibg2 adj2p adj2n b a tq_gain
Xservo1 vdd vss a b ibs1 adj2n adj2p tq_servo
Xservo2 vdd vss m n ibs2 adj1p adj1n tq_servo
Xagc vdd vss a b m n izr ibc en ig1 ig2 tq_agc
Xbuf vdd vss a b m n ibo ip in qp qn tq_buf
Xwa a vss cparasitic c=50f
Xwb b vss cparasitic c=50f
Xwm m vss cparasitic c=50f
Xwn n vss cparasitic c=50f
Vhold hold vss {vring}
Rha hold a 1k
Rhb hold b 1k
Rhm hold m 1k
Rhn hold n 1k
.ends ring_if_probe
.param vring=2.111

Vsup vsrc 0 {vdd}
Rsup vsrc vdd 1
Ven ensrc 0 {vdd}
Ren ensrc en 1k

* TRIM INPUTS
.param code=0
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param bit4={floor(code/16)}
Vt0 t0src 0 {vdd*bit0}
Rt0 t0src trim0 1k
Vt1 t1src 0 {vdd*bit1}
Rt1 t1src trim1 1k
Vt2 t2src 0 {vdd*bit2}
Rt2 t2src trim2 1k
Vt3 t3src 0 {vdd*bit3}
Rt3 t3src trim3 1k
Vt4 t4src 0 {vdd*bit4}
Rt4 t4src trim4 1k

Xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 ip in qp qn ring_if_probe

* OUTPUT LOADS
Xlip ip 0 cap_cmim w=36.5u l=36.5u  ; 2 pF
Xlin in 0 cap_cmim w=36.5u l=36.5u
Xlqp qp 0 cap_cmim w=36.5u l=36.5u
Xlqn qn 0 cap_cmim w=36.5u l=36.5u

.control
* Each code starts its operating point afresh (alterparam and reset). Stepped on from the
* last code's solution, Newton failed at code 31 and the fallback transient settled wrong.
setplot const
let current1 = vector(3) * 0
let current2 = vector(3) * 0

op
let const.current1[0] = i(v.xdut.vprobe1)
let const.current2[0] = i(v.xdut.vprobe2)
setplot const

alterparam code=16
reset
op
let const.current1[1] = i(v.xdut.vprobe1)
let const.current2[1] = i(v.xdut.vprobe2)
setplot const

alterparam code=31
reset
op
let const.current1[2] = i(v.xdut.vprobe1)
let const.current2[2] = i(v.xdut.vprobe2)
setplot const

if (vecmin(current1) < 1u) or (vecmin(current2) < 1u)
  echo "if_spread: no I_F"
  quit 1
end
let if1_c0_ua = current1[0] / 1u
let if2_c0_ua = current2[0] / 1u
let if1_c16_ua = current1[1] / 1u
let if2_c16_ua = current2[1] / 1u
let if1_c31_ua = current1[2] / 1u
let if2_c31_ua = current2[2] / 1u
echo "if1_c0_ua = $&if1_c0_ua"
echo "if2_c0_ua = $&if2_c0_ua"
echo "if1_c16_ua = $&if1_c16_ua"
echo "if2_c16_ua = $&if2_c16_ua"
echo "if1_c31_ua = $&if1_c31_ua"
echo "if2_c31_ua = $&if2_c31_ua"
.endc
.end
