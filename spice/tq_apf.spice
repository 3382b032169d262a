.subckt tq_apf vdd vss inp inn if ib outp outn
* Drawn as part of tq_core (layout/apf_pair.tcl): no estimated wire loads, the extraction has them.

* INPUT ATTENUATOR
Xra1 inp ra vss rppd w=1u l=77u  ; 20 kohm unit, two in series per side
Xra2 ra ap vss rppd w=1u l=77u
Xrb1 inn rb vss rppd w=1u l=77u
Xrb2 rb an vss rppd w=1u l=77u
Xrs ap an vss rppd w=1u l=77u  ; shunt unit, 1:5 with the series pairs

* LOW-PASS PAIR
Xq1a e ap if vss npn13G2 Nx=1 selft=0  ; four units a side, Q2 drives d so outp follows inp
Xq1b e ap if vss npn13G2 Nx=1 selft=0
Xq1c e ap if vss npn13G2 Nx=1 selft=0
Xq1d e ap if vss npn13G2 Nx=1 selft=0
Xq2a d an if vss npn13G2 Nx=1 selft=0
Xq2b d an if vss npn13G2 Nx=1 selft=0
Xq2c d an if vss npn13G2 Nx=1 selft=0
Xq2d d an if vss npn13G2 Nx=1 selft=0

* DIODE STACKS
Xq5a vdd vdd dm vss npn13G2 Nx=1 selft=0  ; Q1/Q2 size, low-pass gain 2
Xq5b vdd vdd dm vss npn13G2 Nx=1 selft=0
Xq5c vdd vdd dm vss npn13G2 Nx=1 selft=0
Xq5d vdd vdd dm vss npn13G2 Nx=1 selft=0
Xq6a dm dm d vss npn13G2 Nx=1 selft=0
Xq6b dm dm d vss npn13G2 Nx=1 selft=0
Xq6c dm dm d vss npn13G2 Nx=1 selft=0
Xq6d dm dm d vss npn13G2 Nx=1 selft=0
Xq7a vdd vdd em vss npn13G2 Nx=1 selft=0
Xq7b vdd vdd em vss npn13G2 Nx=1 selft=0
Xq7c vdd vdd em vss npn13G2 Nx=1 selft=0
Xq7d vdd vdd em vss npn13G2 Nx=1 selft=0
Xq8a em em e vss npn13G2 Nx=1 selft=0
Xq8b em em e vss npn13G2 Nx=1 selft=0
Xq8c em em e vss npn13G2 Nx=1 selft=0
Xq8d em em e vss npn13G2 Nx=1 selft=0

* FILTER CAPACITOR
Xc1 d e cap_cmim w=57.7u l=57.7u  ; 5 pF, top plate on d
Xc2 e d cap_cmim w=57.7u l=57.7u  ; 5 pF, top plate on e

* LEVEL SHIFTERS
Xq11 c11 ap lp vss npn13G2 Nx=1 selft=0  ; 2 uA, one V_BE down to the buffer pair
Xq12 c12 an ln vss npn13G2 Nx=1 selft=0
Xm11 vdd vdd c11 vss sg13_hv_nmos w=10u l=1u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
Xm12 vdd vdd c12 vss sg13_hv_nmos w=10u l=1u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u

* BUFFER PAIR
Xq3a outp lp t vss npn13G2 Nx=1 selft=0  ; Q9 size, buffer gain 1
Xq3b outp lp t vss npn13G2 Nx=1 selft=0
Xq3c outp lp t vss npn13G2 Nx=1 selft=0
Xq3d outp lp t vss npn13G2 Nx=1 selft=0
Xq4a outn ln t vss npn13G2 Nx=1 selft=0
Xq4b outn ln t vss npn13G2 Nx=1 selft=0
Xq4c outn ln t vss npn13G2 Nx=1 selft=0
Xq4d outn ln t vss npn13G2 Nx=1 selft=0

* OUTPUT FOLLOWERS
Xq9a c9 d outp vss npn13G2 Nx=1 selft=0
Xq9b c9 d outp vss npn13G2 Nx=1 selft=0
Xq9c c9 d outp vss npn13G2 Nx=1 selft=0
Xq9d c9 d outp vss npn13G2 Nx=1 selft=0
Xq10a c10 e outn vss npn13G2 Nx=1 selft=0
Xq10b c10 e outn vss npn13G2 Nx=1 selft=0
Xq10c c10 e outn vss npn13G2 Nx=1 selft=0
Xq10d c10 e outn vss npn13G2 Nx=1 selft=0
* The cascode gates sit at vdd, not one V_BE below it. Body effect puts the hv NMOS
* V_GS near 1 V, so a lower gate would leave Q9/Q10 at about 0.34 V V_CE.
Xm9 vdd vdd c9 vss sg13_hv_nmos w=20u l=1u ng=1 as=7.6p ad=7.6p ps=40.76u pd=40.76u
Xm10 vdd vdd c10 vss sg13_hv_nmos w=20u l=1u ng=1 as=7.6p ad=7.6p ps=40.76u pd=40.76u

* BIAS MIRROR
Xm1 ib ib vss vss sg13_hv_nmos w=10u l=2u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
Xm2 lp ib vss vss sg13_hv_nmos w=10u l=2u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
Xm3 ln ib vss vss sg13_hv_nmos w=10u l=2u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
Xm4 t ib vss vss sg13_hv_nmos w=65u l=2u ng=1 as=24.7p ad=24.7p ps=130.76u pd=130.76u  ; 13 uA, weak inversion at slow_cold
.ends tq_apf
