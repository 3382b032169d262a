.subckt tq_bias vdd vss en ipf iba1 iba2 ibg1 ibg2 ibs1 ibs2 ibc ibo1 ibo2 izr

* ENABLE
Xmenp enb en vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xmenn enb en vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xmoffp pgate en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xmoffb base enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xmoffc ctat en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xmoffv vbegate enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u

* PTAT CORE
Xm1a pgate pgate vdd vdd sg13_hv_pmos w=4u l=8u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u  ; 1 uA a unit, 4x the area of the output units for the PTAT ratio
Xm1b pgate pgate vdd vdd sg13_hv_pmos w=4u l=8u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xm2a base pgate vdd vdd sg13_hv_pmos w=4u l=8u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xm2b base pgate vdd vdd sg13_hv_pmos w=4u l=8u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xmc2 pgate casc coll2 vss sg13_hv_nmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xr1 emit2 vss vss rppd w=1u l=113u  ; delta V_BE over 29.4 kohm sets 2 uA
Xw1 pgate vss cparasitic c=30f  ; gate line of every mirror

* 9 against 81 unit npn keep sigma(delta V_BE) near 1.6 % at the kit's 10 % area sigma per instance
Xq1a base base vss vss npn13G2 Nx=1 selft=0
Xq1b base base vss vss npn13G2 Nx=1 selft=0
Xq1c base base vss vss npn13G2 Nx=1 selft=0
Xq1d base base vss vss npn13G2 Nx=1 selft=0
Xq1e base base vss vss npn13G2 Nx=1 selft=0
Xq1f base base vss vss npn13G2 Nx=1 selft=0
Xq1g base base vss vss npn13G2 Nx=1 selft=0
Xq1h base base vss vss npn13G2 Nx=1 selft=0
Xq1i base base vss vss npn13G2 Nx=1 selft=0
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
Xoipfa ipf pgate vdd vdd sg13_hv_pmos w=4.03u l=8u ng=1 as=1.53p ad=1.53p ps=8.82u pd=8.82u  ; 4.03 um against the core's 4 um centres the trim range on the extracted core
Xoipfb ipf pgate vdd vdd sg13_hv_pmos w=4.03u l=8u ng=1 as=1.53p ad=1.53p ps=8.82u pd=8.82u
Xoipfc ipf pgate vdd vdd sg13_hv_pmos w=4.03u l=8u ng=1 as=1.53p ad=1.53p ps=8.82u pd=8.82u
Xoipfd ipf pgate vdd vdd sg13_hv_pmos w=4.03u l=8u ng=1 as=1.53p ad=1.53p ps=8.82u pd=8.82u
Xoipfe ipf pgate vdd vdd sg13_hv_pmos w=4.03u l=8u ng=1 as=1.53p ad=1.53p ps=8.82u pd=8.82u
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
