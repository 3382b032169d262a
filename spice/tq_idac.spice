.subckt tq_idac vdd vss trim0 trim1 trim2 trim3 trim4 ipf if1 if2
* Drawn as part of tq_core (layout/idac.tcl): no estimated wire loads, the extraction has them.

* REFERENCE
* Units of 0.85 x 79 um run near 0.6 V of V_ov, and their 67 um2 hold the code step under
* mismatch: the MSB transition sums 31 unit errors.
Xref ipf ipf vss vss sg13_hv_nmos w=21.25u l=79u ng=25 as=8.075p ad=8.075p ps=61.5u pd=61.5u  ; 25 unit fingers, I_U = ipf / 25

* TRIM INVERTERS
Xi0p trimb0 trim0 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xi0n trimb0 trim0 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xb0p bit0 trimb0 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xb0n bit0 trimb0 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xi1p trimb1 trim1 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xi1n trimb1 trim1 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xb1p bit1 trimb1 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xb1n bit1 trimb1 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xi2p trimb2 trim2 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xi2n trimb2 trim2 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xb2p bit2 trimb2 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xb2n bit2 trimb2 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xi3p trimb3 trim3 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xi3n trimb3 trim3 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xb3p bit3 trimb3 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xb3n bit3 trimb3 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xi4p trimb4 trim4 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xi4n trimb4 trim4 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xb4p bit4 trimb4 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xb4n bit4 trimb4 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u

* STAGE 1 FIXED UNITS
* Every unit drain goes through a switch, so the 58 fixed units see the same drain as the trimmed ones.
* Units of one drain are one device of that many fingers: the kit's MOS mismatch scales with total W*L,
* so it draws as the separate units would, at a fraction of the simulation time.
Xs1f if1 vdd fixed1 vss sg13_hv_nmos w=8u l=0.5u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u
Xu1f fixed1 ipf vss vss sg13_hv_nmos w=49.3u l=79u ng=58 as=18.73p ad=18.73p ps=142.7u pd=142.7u  ; 58 unit fingers

* STAGE 1 GROUP 1
Xs1g0on if1 bit0 group1_0 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xs1g0off vdd trimb0 group1_0 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xu1g0 group1_0 ipf vss vss sg13_hv_nmos w=0.85u l=79u ng=1 as=0.323p ad=0.323p ps=2.46u pd=2.46u  ; 1 unit finger

* STAGE 1 GROUP 2
Xs1g1on if1 bit1 group1_1 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xs1g1off vdd trimb1 group1_1 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xu1g1 group1_1 ipf vss vss sg13_hv_nmos w=1.7u l=79u ng=2 as=0.646p ad=0.646p ps=4.92u pd=4.92u  ; 2 unit fingers

* STAGE 1 GROUP 4
Xs1g2on if1 bit2 group1_2 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xs1g2off vdd trimb2 group1_2 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xu1g2 group1_2 ipf vss vss sg13_hv_nmos w=3.4u l=79u ng=4 as=1.292p ad=1.292p ps=9.84u pd=9.84u  ; 4 unit fingers

* STAGE 1 GROUP 8
Xs1g3on if1 bit3 group1_3 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xs1g3off vdd trimb3 group1_3 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xu1g3 group1_3 ipf vss vss sg13_hv_nmos w=6.8u l=79u ng=8 as=2.584p ad=2.584p ps=19.68u pd=19.68u  ; 8 unit fingers

* STAGE 1 GROUP 16
Xs1g4on if1 bit4 group1_4 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xs1g4off vdd trimb4 group1_4 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xu1g4 group1_4 ipf vss vss sg13_hv_nmos w=13.6u l=79u ng=16 as=5.168p ad=5.168p ps=39.36u pd=39.36u  ; 16 unit fingers

* STAGE 2 FIXED UNITS
* Every unit drain goes through a switch, so the 58 fixed units see the same drain as the trimmed ones.
* Units of one drain are one device of that many fingers: the kit's MOS mismatch scales with total W*L,
* so it draws as the separate units would, at a fraction of the simulation time.
Xs2f if2 vdd fixed2 vss sg13_hv_nmos w=8u l=0.5u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u
Xu2f fixed2 ipf vss vss sg13_hv_nmos w=49.3u l=79u ng=58 as=18.73p ad=18.73p ps=142.7u pd=142.7u  ; 58 unit fingers

* STAGE 2 GROUP 1
Xs2g0on if2 bit0 group2_0 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xs2g0off vdd trimb0 group2_0 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xu2g0 group2_0 ipf vss vss sg13_hv_nmos w=0.85u l=79u ng=1 as=0.323p ad=0.323p ps=2.46u pd=2.46u  ; 1 unit finger

* STAGE 2 GROUP 2
Xs2g1on if2 bit1 group2_1 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xs2g1off vdd trimb1 group2_1 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xu2g1 group2_1 ipf vss vss sg13_hv_nmos w=1.7u l=79u ng=2 as=0.646p ad=0.646p ps=4.92u pd=4.92u  ; 2 unit fingers

* STAGE 2 GROUP 4
Xs2g2on if2 bit2 group2_2 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xs2g2off vdd trimb2 group2_2 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xu2g2 group2_2 ipf vss vss sg13_hv_nmos w=3.4u l=79u ng=4 as=1.292p ad=1.292p ps=9.84u pd=9.84u  ; 4 unit fingers

* STAGE 2 GROUP 8
Xs2g3on if2 bit3 group2_3 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xs2g3off vdd trimb3 group2_3 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xu2g3 group2_3 ipf vss vss sg13_hv_nmos w=6.8u l=79u ng=8 as=2.584p ad=2.584p ps=19.68u pd=19.68u  ; 8 unit fingers

* STAGE 2 GROUP 16
Xs2g4on if2 bit4 group2_4 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xs2g4off vdd trimb4 group2_4 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xu2g4 group2_4 ipf vss vss sg13_hv_nmos w=13.6u l=79u ng=16 as=5.168p ad=5.168p ps=39.36u pd=39.36u  ; 16 unit fingers
.ends tq_idac
