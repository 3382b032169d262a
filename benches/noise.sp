* noise: one all-pass stage with its attenuator, fed by GAIN2 and loaded by GAIN1

Vsup vsrc 0 {vdd}
Rsup vsrc vdd 1
Ven ensrc 0 {vdd}
Ren ensrc en 1k

* TRIM AT CODE 16
Vlow tlow 0 0
Vhigh thigh 0 {vdd}
Rt0 tlow trim0 1k
Rt1 tlow trim1 1k
Rt2 tlow trim2 1k
Rt3 tlow trim3 1k
Rt4 thigh trim4 1k

* RING, CUT AHEAD OF APF2
* The inductors keep the ring closed at DC so every operating point is the
* ring's own; the farad shorts APF2's input at 1 MHz so only GAIN2's own noise
* and output impedance drive the I nodes.
Xbias vdd 0 en ipf iba1 iba2 ibg1 ibg2 ibs1 ibs2 ibc ibo ibo izr tq_bias
Xcore vdd 0 trim0 trim1 trim2 trim3 trim4 ipf iba1 iba2 a b g1 f1 m2 n2 g2 f2 tq_core
Xgain1 vdd 0 g1 f1 ig1 ibg1 adj1p adj1n m n tq_gain
Xgain2 vdd 0 g2 f2 ig2 ibg2 adj2p adj2n b a tq_gain
Xservo1 vdd 0 a b ibs1 adj2n adj2p tq_servo
Xservo2 vdd 0 m n ibs2 adj1p adj1n tq_servo
Xagc vdd 0 a b m n izr ibc en ig1 ig2 tq_agc
Xbuf vdd 0 a b m n ibo ip in qp qn tq_buf
Lcutm m m2 1e6
Lcutn n n2 1e6
Ccut m2 n2 1
Xlip ip 0 cap_cmim w=36.5u l=36.5u
Xlin in 0 cap_cmim w=36.5u l=36.5u
Xlqp qp 0 cap_cmim w=36.5u l=36.5u
Xlqn qn 0 cap_cmim w=36.5u l=36.5u
Xwa a 0 cparasitic c=50f
Xwb b 0 cparasitic c=50f
Xwm m 0 cparasitic c=50f
Xwn n 0 cparasitic c=50f

* ngspice's noise analysis does not run with KLU, which the configuration's options
* select for every other bench: the Sparse solver for this deck.
.option sparse

* GAIN PROBE
Itest a b dc 0 ac 1u

.control
noise v(g1, f1) itest lin 3 0.99meg 1.01meg 1
ac lin 3 0.99meg 1.01meg
let gain = abs((v(g1) - v(f1)) / (v(xcore.xapf1.ap) - v(xcore.xapf1.an)))
let g = gain[1]
let vn = noise1.onoise_spectrum[1] / g * 1e9
echo "gain_apf = $&g"
echo "vn_nv_rthz = $&vn"

* SPLIT RECORD
* The points-per-summary argument above keeps each device's density in noise1.
* The stage gain is copied in through a variable, because the name of the AC
* plot (ac1, ac2) depends on the analyses run ahead of it.
set gain_list = ( $&gain )
setplot noise1
let gain_apf = vector(3)
let gain_apf[0] = $gain_list[1]
let gain_apf[1] = $gain_list[2]
let gain_apf[2] = $gain_list[3]
write noise_split.raw all
.endc
.end
