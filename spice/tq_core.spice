.subckt tq_core vdd vss trim0 trim1 trim2 trim3 trim4 ipf ib1 ib2 a b g1 f1 m n g2 f2
* Drawn in layout/tq_core.tcl: the wiring capacitance comes from its extraction, so this
* schematic (and those of tq_idac and tq_apf) carries no estimated wire loads.

* I_F MIRROR
Xidac vdd vss trim0 trim1 trim2 trim3 trim4 ipf if1 if2 tq_idac

* ALL-PASS STAGES
Xapf1 vdd vss a b if1 ib1 g1 f1 tq_apf
Xapf2 vdd vss m n if2 ib2 g2 f2 tq_apf
.ends tq_core
