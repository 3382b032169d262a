.subckt tq_wtop vdd vss en trim0 trim1 trim2 trim3 trim4 c0 c1 c2 c3 ip in qp qn

* BIAS
Xbias vdd vss en ipf iba1 iba2 ibg1 ibg2 ibs1 ibs2 ibc ibo ibo izr tq_bias

* COARSE MIRROR
* ipfw = ipf n/8 sets I_F, the OTA tail follows n and the servo tails min(n, 8).
Xcoarse vdd vss c0 c1 c2 c3 ipf ipfw ibtw1 ibtw2 ibotaw tq_coarse

* RING
Xcore vdd vss trim0 trim1 trim2 trim3 trim4 ipfw iba1 iba2 a b g1 f1 m n g2 f2 tq_core
Xgain1 vdd vss g1 f1 ig1 ibg1 adj1p adj1n m n tq_gain
Xgain2 vdd vss g2 f2 ig2 ibg2 adj2p adj2n b a tq_gain  ; crossed, the one inversion

* OFFSET SERVOS
* Each servo nulls one ring node pair by trimming the input followers of the gain
* stage that drives it. GAIN2 drives (b, a), so servo 1 acts on adj2n first.
Xservo1 vdd vss a b ibs1 ibtw1 adj2n adj2p tq_wservo
Xservo2 vdd vss m n ibs2 ibtw2 adj1p adj1n tq_wservo

* AMPLITUDE LOOP
Xagc vdd vss a b m n izr ibc ibotaw en ig1 ig2 c0 c1 c2 c3 tq_wagc

* OUTPUT BUFFERS
* ibo1 and ibo2 both feed the buffer's one sink diode, so their mismatch moves I and Q alike.
Xbuf vdd vss a b m n ibo ip in qp qn tq_buf

* WIRE LOADS
Xwa a vss cparasitic c=50f  ; ring nodes run to servo, detector and buffer
Xwb b vss cparasitic c=50f
Xwm m vss cparasitic c=50f
Xwn n vss cparasitic c=50f
Xwf ipfw vss cparasitic c=30f  ; coarse outputs across the block
Xwt1 ibtw1 vss cparasitic c=30f
Xwt2 ibtw2 vss cparasitic c=30f
Xwo ibotaw vss cparasitic c=30f
.ends tq_wtop
