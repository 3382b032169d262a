.subckt tq_buf vdd vss inp_i inn_i inp_q inn_q ib outp_i outn_i outp_q outn_q

* SINK BIAS
* One diode sets all four sinks, so its own error and that of the bias mirrors move
* I and Q alike. Only the sinks differ, and each is three units of 2u/12u (72 um2,
* V_GS - V_T near 0.4 V) for about 0.35 % sigma against the diode.
Xmba ib ib vss vss sg13_hv_nmos w=2u l=12u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u  ; 2 uA a unit from ibo1 + ibo2
Xmbb ib ib vss vss sg13_hv_nmos w=2u l=12u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xw1 ib vss cparasitic c=30f  ; gate line through the sink array

* I SINKS
Xmsia outp_i ib vss vss sg13_hv_nmos w=2u l=12u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u  ; 6 uA a follower, lag 3.1 deg into 2 pF
Xmsib outp_i ib vss vss sg13_hv_nmos w=2u l=12u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xmsic outp_i ib vss vss sg13_hv_nmos w=2u l=12u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xmsid outn_i ib vss vss sg13_hv_nmos w=2u l=12u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xmsie outn_i ib vss vss sg13_hv_nmos w=2u l=12u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xmsif outn_i ib vss vss sg13_hv_nmos w=2u l=12u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

* Q SINKS
Xmsqa outp_q ib vss vss sg13_hv_nmos w=2u l=12u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xmsqb outp_q ib vss vss sg13_hv_nmos w=2u l=12u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xmsqc outp_q ib vss vss sg13_hv_nmos w=2u l=12u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xmsqd outn_q ib vss vss sg13_hv_nmos w=2u l=12u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xmsqe outn_q ib vss vss sg13_hv_nmos w=2u l=12u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xmsqf outn_q ib vss vss sg13_hv_nmos w=2u l=12u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

* FOLLOWERS
Xqip collp_i inp_i outp_i vss npn13G2 Nx=1 selft=0
Xqin colln_i inn_i outn_i vss npn13G2 Nx=1 selft=0
Xqqp collp_q inp_q outp_q vss npn13G2 Nx=1 selft=0
Xqqn colln_q inn_q outn_q vss npn13G2 Nx=1 selft=0

* CASCODES
Xmcip vdd vdd collp_i vss sg13_hv_nmos w=20u l=1u ng=2 as=7.6p ad=7.6p ps=40.76u pd=40.76u  ; wide for a low V_GS, V_CE at fast_hot
Xmcin vdd vdd colln_i vss sg13_hv_nmos w=20u l=1u ng=2 as=7.6p ad=7.6p ps=40.76u pd=40.76u
Xmcqp vdd vdd collp_q vss sg13_hv_nmos w=20u l=1u ng=2 as=7.6p ad=7.6p ps=40.76u pd=40.76u
Xmcqn vdd vdd colln_q vss sg13_hv_nmos w=20u l=1u ng=2 as=7.6p ad=7.6p ps=40.76u pd=40.76u

* WIRE LOADS
Xw2 outp_i vss cparasitic c=20f  ; run to the pad, equal on all four
Xw3 outn_i vss cparasitic c=20f
Xw4 outp_q vss cparasitic c=20f
Xw5 outn_q vss cparasitic c=20f
.ends
