.subckt tq_top vdd vss en trim0 trim1 trim2 trim3 trim4 ip in qp qn

* BIAS
Xbias vdd vss en ipf iba1 iba2 ibg1 ibg2 ibs1 ibs2 ibc ibo ibo izr tq_bias

* RING
Xcore vdd vss trim0 trim1 trim2 trim3 trim4 ipf iba1 iba2 a b g1 f1 m n g2 f2 tq_core
Xgain1 vdd vss g1 f1 ig1 ibg1 adj1p adj1n m n tq_gain
Xgain2 vdd vss g2 f2 ig2 ibg2 adj2p adj2n b a tq_gain  ; crossed, the one inversion

* OFFSET SERVOS
* Each servo nulls one ring node pair by trimming the input followers of the gain
* stage that drives it. GAIN2 drives (b, a), so servo 1 acts on adj2n first.
Xservo1 vdd vss a b ibs1 adj2n adj2p tq_servo
Xservo2 vdd vss m n ibs2 adj1p adj1n tq_servo

* AMPLITUDE LOOP
Xagc vdd vss a b m n izr ibc en ig1 ig2 tq_agc

* OUTPUT BUFFERS
* ibo1 and ibo2 both feed the buffer's one sink diode, so their mismatch moves I and Q alike.
Xbuf vdd vss a b m n ibo ip in qp qn tq_buf

* WIRE LOADS
Xwa a vss cparasitic c=50f  ; ring nodes run to servo, detector and buffer
Xwb b vss cparasitic c=50f
Xwm m vss cparasitic c=50f
Xwn n vss cparasitic c=50f
.ends tq_top
