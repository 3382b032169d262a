* three parallel units (one turned round), a dummy, a unit of another length, wires
.subckt cell vdd vss ipf out
X1 out ipf vss vss sg13_hv_nmos ad=0.3p pd=2u as=0.1p ps=1u w=0.85u l=79u pre_layout=0
X2 vss ipf out vss sg13_hv_nmos ad=0.2p pd=3u as=0.6p ps=5u w=0.85u l=79u pre_layout=0
X3 out ipf vss vss sg13_hv_nmos ad=0.3p pd=2u as=0.2p ps=3u w=0.85u l=79u pre_layout=0
X4 vss vss vss vss sg13_hv_nmos ad=0.3p pd=2u as=20n ps=0.08 w=0.85u l=79u pre_layout=0
X5 out ipf vss vss sg13_hv_nmos ad=0.3p pd=2u as=0.1p ps=1u w=0.85u l=40u pre_layout=0
X6 vdd vdd out vss npn13g2 nx=1
X7 vss vss vss vss npn13g2 nx=1
X8 vdd vdd out vss npn13g2 nx=1
Cw0 out vss 1.5e-15
Rfloat0 net_1 0 1e15
.ends cell
