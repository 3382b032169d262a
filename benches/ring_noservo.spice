.subckt tq_top_noservo vdd vss en trim0 trim1 trim2 trim3 trim4 ip in qp qn

* BIAS
Xbias vdd vss en ipf iba1 iba2 ibg1 ibg2 ibs1 ibs2 ibc ibo ibo izr tq_bias

* RING
Xcore vdd vss trim0 trim1 trim2 trim3 trim4 ipf iba1 iba2 a b g1 f1 m n g2 f2 tq_core
Xgain1 vdd vss g1 f1 ig1 ibg1 adj1p adj1n m n tq_gain
Xgain2 vdd vss g2 f2 ig2 ibg2 adj2p adj2n b a tq_gain  ; crossed, the one inversion

* OFFSET SERVOS LEFT OUT
* At balance each servo sources and sinks the same 1.5 uA at its gain stage's
* follower sources, so leaving it out keeps the followers' own 2 uA bias.
* The bias cell's servo outputs stay loaded by the servos' bias diodes.
Xlibs1 ibs1 ibs1 vss vss sg13_hv_nmos w=10u l=2u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
Xlibs2 ibs2 ibs2 vss vss sg13_hv_nmos w=10u l=2u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u

* AMPLITUDE LOOP
Xagc vdd vss a b m n izr ibc en ig1 ig2 tq_agc

* OUTPUT BUFFERS
Xbuf vdd vss a b m n ibo ip in qp qn tq_buf

* WIRE LOADS
Xwa a vss cparasitic c=50f  ; ring nodes run to servo, detector and buffer
Xwb b vss cparasitic c=50f
Xwm m vss cparasitic c=50f
Xwn n vss cparasitic c=50f
.ends tq_top_noservo
