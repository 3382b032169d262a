.subckt tq_buf vdd vss inp inn ib outp outn

* SINK BIAS
Xmb ib ib vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xms1 outp ib vss vss sg13_hv_nmos w=10u l=4u ng=2 as=3.8p ad=3.8p ps=20.76u pd=20.76u  ; 5 uA, 16 times the 2 pF slew need
Xms2 outn ib vss vss sg13_hv_nmos w=10u l=4u ng=2 as=3.8p ad=3.8p ps=20.76u pd=20.76u

* FOLLOWERS
Xq1 collp inp outp vss npn13G2 Nx=1 selft=0
Xq2 colln inn outn vss npn13G2 Nx=1 selft=0

* CASCODES
Xmc1 vdd vdd collp vss sg13_hv_nmos w=20u l=1u ng=2 as=7.6p ad=7.6p ps=40.76u pd=40.76u  ; wide for a low V_GS, V_CE at fast_hot
Xmc2 vdd vdd colln vss sg13_hv_nmos w=20u l=1u ng=2 as=7.6p ad=7.6p ps=40.76u pd=40.76u
.ends
