* flat core in the form of Magic's extraction, a few devices of each kind
.subckt tq_core vdd vss trim0 trim1 trim2 trim3 trim4 ipf ib1 ib2 a b g1 f1 m n g2 f2
X107 xapf2_ap xapf2_an vss rppd l=77u w=1u
X464 xapf2_e xapf2_ap if2 vss npn13g2 nx=1 selft=0
X490 xapf2_dm xapf2_dm xapf2_d vss npn13g2 nx=1 selft=0
X184 xapf2_ln ib2 vss vss sg13_hv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=2u
Xapf1_xq11 xapf1_c11 xapf1_ap xapf1_lp vss npn13g2 nx=1 selft=0
X0 xapf2_d xapf2_e cap_cmim l=57.7u w=57.7u
Rfloat0 net_214_08_345_4 0 1e15
.ends tq_core
