.subckt tq_core vdd vss trim0 trim1 trim2 trim3 trim4 ipf ib1 ib2 a b g1 f1 m n g2 f2

* I_F MIRROR
Xidac vdd vss trim0 trim1 trim2 trim3 trim4 ipf if1 if2 tq_idac

* ALL-PASS STAGES
Xapf1 vdd vss a b if1 ib1 g1 f1 tq_apf
Xapf2 vdd vss m n if2 ib2 g2 f2 tq_apf

* WIRE LOADS
Xwif1 if1 vss cparasitic c=30f  ; mirror to stage 1 tail
Xwif2 if2 vss cparasitic c=30f  ; mirror to stage 2 tail
Xwg1 g1 vss cparasitic c=20f
Xwf1 f1 vss cparasitic c=20f
Xwg2 g2 vss cparasitic c=20f
Xwf2 f2 vss cparasitic c=20f
.ends tq_core
