.subckt tq_bias vdd vss en ipf iba1 iba2 ibg1 ibg2 ibs1 ibs2 ibc ibo1 ibo2 izr

* ENABLE
Xmenp enb en vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xmenn enb en vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xmoffp pgate en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xmoffb base enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xmoffc ctat en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xmoffv vbegate enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u

* PTAT CORE
Xm1 pgate pgate vdd vdd sg13_hv_pmos w=25.48u l=24u ng=1 as=9.68p ad=9.68p ps=51.7u pd=51.7u  ; 2 uA, long because its match to the ipf outputs goes straight into ipf
Xm2a base pgate vdd vdd sg13_hv_pmos w=14.71u l=8u ng=1 as=5.59p ad=5.59p ps=30.2u pd=30.2u  ; 14.5 uA into Q1 in four; its error reaches ipf divided by ln 29, so L stays 8 um to keep the gate line light
Xm2b base pgate vdd vdd sg13_hv_pmos w=14.71u l=8u ng=1 as=5.59p ad=5.59p ps=30.2u pd=30.2u
Xm2c base pgate vdd vdd sg13_hv_pmos w=14.71u l=8u ng=1 as=5.59p ad=5.59p ps=30.2u pd=30.2u
Xm2d base pgate vdd vdd sg13_hv_pmos w=14.71u l=8u ng=1 as=5.59p ad=5.59p ps=30.2u pd=30.2u
Xmc2 pgate casc coll2 vss sg13_hv_nmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xr1 emit2 vss vss rppd w=3u l=502u  ; delta V_BE (89 mV) over 43.5 kohm sets 2 uA
Xw1 pgate vss cparasitic c=60f  ; gate line of every mirror
Xw3 base vss cparasitic c=60f  ; base line over both npn arrays
Xw4 emit2 vss cparasitic c=40f

* Q1 64 units at 14.5 uA against Q2 256 units at 2 uA give a density ratio of 29, so sigma(delta V_BE)/delta V_BE
* is 0.1 sqrt(1/64 + 1/256) / ln 29 = 0.42 % at the kit's 10 % area sigma per instance. Q2 stays near 8 nA a unit,
* because at 2 nA a unit the simulator's gmin of 1e-10 S alone moved ipf by 2 %.
Xq1a base base vss vss npn13G2 Nx=1 selft=0
Xq1b base base vss vss npn13G2 Nx=1 selft=0
Xq1c base base vss vss npn13G2 Nx=1 selft=0
Xq1d base base vss vss npn13G2 Nx=1 selft=0
Xq1e base base vss vss npn13G2 Nx=1 selft=0
Xq1f base base vss vss npn13G2 Nx=1 selft=0
Xq1g base base vss vss npn13G2 Nx=1 selft=0
Xq1h base base vss vss npn13G2 Nx=1 selft=0
Xq1i base base vss vss npn13G2 Nx=1 selft=0
Xq1j base base vss vss npn13G2 Nx=1 selft=0
Xq1k base base vss vss npn13G2 Nx=1 selft=0
Xq1l base base vss vss npn13G2 Nx=1 selft=0
Xq1m base base vss vss npn13G2 Nx=1 selft=0
Xq1n base base vss vss npn13G2 Nx=1 selft=0
Xq1o base base vss vss npn13G2 Nx=1 selft=0
Xq1p base base vss vss npn13G2 Nx=1 selft=0
Xq1q base base vss vss npn13G2 Nx=1 selft=0
Xq1r base base vss vss npn13G2 Nx=1 selft=0
Xq1s base base vss vss npn13G2 Nx=1 selft=0
Xq1t base base vss vss npn13G2 Nx=1 selft=0
Xq1u base base vss vss npn13G2 Nx=1 selft=0
Xq1v base base vss vss npn13G2 Nx=1 selft=0
Xq1w base base vss vss npn13G2 Nx=1 selft=0
Xq1x base base vss vss npn13G2 Nx=1 selft=0
Xq1y base base vss vss npn13G2 Nx=1 selft=0
Xq1z base base vss vss npn13G2 Nx=1 selft=0
Xq1aa base base vss vss npn13G2 Nx=1 selft=0
Xq1ab base base vss vss npn13G2 Nx=1 selft=0
Xq1ac base base vss vss npn13G2 Nx=1 selft=0
Xq1ad base base vss vss npn13G2 Nx=1 selft=0
Xq1ae base base vss vss npn13G2 Nx=1 selft=0
Xq1af base base vss vss npn13G2 Nx=1 selft=0
Xq1ag base base vss vss npn13G2 Nx=1 selft=0
Xq1ah base base vss vss npn13G2 Nx=1 selft=0
Xq1ai base base vss vss npn13G2 Nx=1 selft=0
Xq1aj base base vss vss npn13G2 Nx=1 selft=0
Xq1ak base base vss vss npn13G2 Nx=1 selft=0
Xq1al base base vss vss npn13G2 Nx=1 selft=0
Xq1am base base vss vss npn13G2 Nx=1 selft=0
Xq1an base base vss vss npn13G2 Nx=1 selft=0
Xq1ao base base vss vss npn13G2 Nx=1 selft=0
Xq1ap base base vss vss npn13G2 Nx=1 selft=0
Xq1aq base base vss vss npn13G2 Nx=1 selft=0
Xq1ar base base vss vss npn13G2 Nx=1 selft=0
Xq1as base base vss vss npn13G2 Nx=1 selft=0
Xq1at base base vss vss npn13G2 Nx=1 selft=0
Xq1au base base vss vss npn13G2 Nx=1 selft=0
Xq1av base base vss vss npn13G2 Nx=1 selft=0
Xq1aw base base vss vss npn13G2 Nx=1 selft=0
Xq1ax base base vss vss npn13G2 Nx=1 selft=0
Xq1ay base base vss vss npn13G2 Nx=1 selft=0
Xq1az base base vss vss npn13G2 Nx=1 selft=0
Xq1ba base base vss vss npn13G2 Nx=1 selft=0
Xq1bb base base vss vss npn13G2 Nx=1 selft=0
Xq1bc base base vss vss npn13G2 Nx=1 selft=0
Xq1bd base base vss vss npn13G2 Nx=1 selft=0
Xq1be base base vss vss npn13G2 Nx=1 selft=0
Xq1bf base base vss vss npn13G2 Nx=1 selft=0
Xq1bg base base vss vss npn13G2 Nx=1 selft=0
Xq1bh base base vss vss npn13G2 Nx=1 selft=0
Xq1bi base base vss vss npn13G2 Nx=1 selft=0
Xq1bj base base vss vss npn13G2 Nx=1 selft=0
Xq1bk base base vss vss npn13G2 Nx=1 selft=0
Xq1bl base base vss vss npn13G2 Nx=1 selft=0
Xq2a coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2b coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2c coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2d coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2e coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2f coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2g coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2h coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2i coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2j coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2k coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2l coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2m coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2n coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2o coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2p coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2q coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2r coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2s coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2t coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2u coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2v coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2w coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2x coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2y coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2z coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2aa coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2ab coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2ac coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2ad coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2ae coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2af coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2ag coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2ah coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2ai coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2aj coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2ak coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2al coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2am coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2an coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2ao coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2ap coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2aq coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2ar coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2as coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2at coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2au coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2av coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2aw coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2ax coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2ay coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2az coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2ba coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2bb coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2bc coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2bd coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2be coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2bf coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2bg coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2bh coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2bi coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2bj coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2bk coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2bl coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2bm coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2bn coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2bo coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2bp coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2bq coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2br coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2bs coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2bt coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2bu coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2bv coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2bw coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2bx coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2by coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2bz coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2ca coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2cb coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2cc coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2cd coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2ce coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2cf coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2cg coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2ch coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2ci coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2cj coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2ck coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2cl coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2cm coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2cn coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2co coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2cp coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2cq coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2cr coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2cs coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2ct coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2cu coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2cv coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2cw coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2cx coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2cy coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2cz coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2da coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2db coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2dc coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2dd coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2de coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2df coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2dg coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2dh coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2di coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2dj coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2dk coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2dl coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2dm coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2dn coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2do coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2dp coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2dq coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2dr coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2ds coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2dt coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2du coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2dv coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2dw coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2dx coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2dy coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2dz coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2ea coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2eb coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2ec coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2ed coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2ee coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2ef coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2eg coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2eh coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2ei coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2ej coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2ek coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2el coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2em coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2en coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2eo coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2ep coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2eq coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2er coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2es coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2et coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2eu coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2ev coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2ew coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2ex coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2ey coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2ez coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2fa coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2fb coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2fc coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2fd coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2fe coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2ff coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2fg coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2fh coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2fi coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2fj coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2fk coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2fl coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2fm coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2fn coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2fo coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2fp coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2fq coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2fr coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2fs coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2ft coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2fu coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2fv coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2fw coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2fx coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2fy coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2fz coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2ga coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2gb coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2gc coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2gd coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2ge coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2gf coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2gg coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2gh coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2gi coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2gj coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2gk coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2gl coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2gm coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2gn coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2go coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2gp coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2gq coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2gr coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2gs coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2gt coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2gu coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2gv coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2gw coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2gx coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2gy coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2gz coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2ha coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2hb coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2hc coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2hd coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2he coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2hf coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2hg coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2hh coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2hi coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2hj coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2hk coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2hl coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2hm coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2hn coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2ho coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2hp coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2hq coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2hr coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2hs coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2ht coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2hu coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2hv coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2hw coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2hx coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2hy coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2hz coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2ia coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2ib coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2ic coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2id coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2ie coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2if coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2ig coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2ih coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2ii coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2ij coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2ik coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2il coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2im coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2in coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2io coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2ip coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2iq coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2ir coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2is coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2it coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2iu coll2 base emit2 vss npn13G2 Nx=1 selft=0
Xq2iv coll2 base emit2 vss npn13G2 Nx=1 selft=0

* CASCODE BIAS
Xm4 casc pgate vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xmcb casc casc cascfoot vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u  ; four times the cascode current density, holds coll2 about 0.1 V above V_BE
Xq4 cascfoot cascfoot vss vss npn13G2 Nx=1 selft=0

* START-UP
Xm5 sense pgate vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xms1 sense sense vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xms2 kick sense vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xmtrickle kick enb vdd vdd sg13_hv_pmos w=0.3u l=80u ng=1 as=0.11p ad=0.11p ps=1.36u pd=1.36u  ; about 0.4 uA pull-up
Xmkoff kick enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xmkick pgate kick base vss sg13_hv_nmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u

* V_BE OVER R
Xm6 vbegate pgate vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xmc3 vbegate casc vbecoll vss sg13_hv_nmos w=1u l=1u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xqa vbecoll vbebase vss vss npn13G2 Nx=1 selft=0
Xmf ctat vbegate vbebase vss sg13_hv_nmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
* Only device parasitics sat on vbegate, which put the loop's unity gain near 270 MHz
* with no phase margin against the poles at vbebase and vbecoll. The MIM makes it dominant.
Xcv vbegate vss cap_cmim w=25.8u l=25.8u  ; 1 pF
Xr2 vbebase vss vss rppd w=0.5u l=542u  ; V_BE over 280 kohm, 2.4 uA
Xmv1 ctat ctat vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xmv2 ctat ctat vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xw2 ctat vss cparasitic c=10f  ; gate line of the ZTAT outputs

* PTAT OUTPUTS
Xoipfa ipf pgate vdd vdd sg13_hv_pmos w=6.24u l=24u ng=1 as=2.37p ad=2.37p ps=13.2u pd=13.2u  ; ten units of Xm1's length; 6.24 um centres the trim range on the extracted core: code 0 at fast_hot and code 31 at slow_cold keep equal margin (codes run)
Xoipfb ipf pgate vdd vdd sg13_hv_pmos w=6.24u l=24u ng=1 as=2.37p ad=2.37p ps=13.2u pd=13.2u
Xoipfc ipf pgate vdd vdd sg13_hv_pmos w=6.24u l=24u ng=1 as=2.37p ad=2.37p ps=13.2u pd=13.2u
Xoipfd ipf pgate vdd vdd sg13_hv_pmos w=6.24u l=24u ng=1 as=2.37p ad=2.37p ps=13.2u pd=13.2u
Xoipfe ipf pgate vdd vdd sg13_hv_pmos w=6.24u l=24u ng=1 as=2.37p ad=2.37p ps=13.2u pd=13.2u
Xoipff ipf pgate vdd vdd sg13_hv_pmos w=6.24u l=24u ng=1 as=2.37p ad=2.37p ps=13.2u pd=13.2u
Xoipfg ipf pgate vdd vdd sg13_hv_pmos w=6.24u l=24u ng=1 as=2.37p ad=2.37p ps=13.2u pd=13.2u
Xoipfh ipf pgate vdd vdd sg13_hv_pmos w=6.24u l=24u ng=1 as=2.37p ad=2.37p ps=13.2u pd=13.2u
Xoipfi ipf pgate vdd vdd sg13_hv_pmos w=6.24u l=24u ng=1 as=2.37p ad=2.37p ps=13.2u pd=13.2u
Xoipfj ipf pgate vdd vdd sg13_hv_pmos w=6.24u l=24u ng=1 as=2.37p ad=2.37p ps=13.2u pd=13.2u
Xoiba1a iba1 pgate vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xoiba1b iba1 pgate vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xoiba2a iba2 pgate vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xoiba2b iba2 pgate vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xoibs1a ibs1 pgate vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xoibs1b ibs1 pgate vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xoibs2a ibs2 pgate vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xoibs2b ibs2 pgate vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xoibca ibc pgate vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xoibcb ibc pgate vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xoibo1a ibo1 pgate vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xoibo1b ibo1 pgate vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xoibo2a ibo2 pgate vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xoibo2b ibo2 pgate vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

* ZTAT OUTPUTS
* 0.79 uA PTAT plus 1.21 uA of V_BE over R cancel the slope to first order
Xoibg1p ibg1 pgate vdd vdd sg13_hv_pmos w=1.57u l=4u ng=1 as=0.6p ad=0.6p ps=3.9u pd=3.9u
Xoibg1v ibg1 ctat vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xoibg2p ibg2 pgate vdd vdd sg13_hv_pmos w=1.57u l=4u ng=1 as=0.6p ad=0.6p ps=3.9u pd=3.9u
Xoibg2v ibg2 ctat vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xoizrp izr pgate vdd vdd sg13_hv_pmos w=1.57u l=4u ng=1 as=0.6p ad=0.6p ps=3.9u pd=3.9u
Xoizrv izr ctat vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

.ends tq_bias
