.subckt tq_idac vdd vss trim0 trim1 trim2 trim3 trim4 ipf if1 if2
.param nref=25  ; reference fingers, I_U = ipf / nref; 25 puts tt near code 14 and both corners inside the code range

* REFERENCE
Xref ipf ipf vss vss sg13_hv_nmos w={nref*0.6u} l=14u ng={nref} as={nref*0.23p} ad={nref*0.23p} ps={nref*1.96u} pd={nref*1.96u}  ; unit fingers, V_ov near 0.3 V
Xw1 ipf vss cparasitic c=50f  ; gate line across both unit arrays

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
* Every unit drain goes through a switch, so the 57 fixed units see the same drain as the trimmed ones.
* Units of one drain are one device of that many fingers: the kit's MOS mismatch scales with total W*L,
* so it draws as the separate units would, at a fraction of the simulation time.
Xs1f if1 vdd fixed1 vss sg13_hv_nmos w=8u l=0.5u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u
Xu1f fixed1 ipf vss vss sg13_hv_nmos w=34.2u l=14u ng=57 as=13.11p ad=13.11p ps=111.7u pd=111.7u  ; 57 unit fingers

* STAGE 1 GROUP 1
Xs1g0on if1 bit0 group1_0 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xs1g0off vdd trimb0 group1_0 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xu1g0 group1_0 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u  ; 1 unit finger

* STAGE 1 GROUP 2
Xs1g1on if1 bit1 group1_1 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xs1g1off vdd trimb1 group1_1 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xu1g1 group1_1 ipf vss vss sg13_hv_nmos w=1.2u l=14u ng=2 as=0.46p ad=0.46p ps=3.92u pd=3.92u  ; 2 unit fingers

* STAGE 1 GROUP 4
Xs1g2on if1 bit2 group1_2 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xs1g2off vdd trimb2 group1_2 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xu1g2 group1_2 ipf vss vss sg13_hv_nmos w=2.4u l=14u ng=4 as=0.92p ad=0.92p ps=7.84u pd=7.84u  ; 4 unit fingers

* STAGE 1 GROUP 8
Xs1g3on if1 bit3 group1_3 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xs1g3off vdd trimb3 group1_3 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xu1g3 group1_3 ipf vss vss sg13_hv_nmos w=4.8u l=14u ng=8 as=1.84p ad=1.84p ps=15.68u pd=15.68u  ; 8 unit fingers

* STAGE 1 GROUP 16
Xs1g4on if1 bit4 group1_4 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xs1g4off vdd trimb4 group1_4 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xu1g4 group1_4 ipf vss vss sg13_hv_nmos w=9.6u l=14u ng=16 as=3.68p ad=3.68p ps=31.36u pd=31.36u  ; 16 unit fingers

* STAGE 2 FIXED UNITS
* Every unit drain goes through a switch, so the 57 fixed units see the same drain as the trimmed ones.
* Units of one drain are one device of that many fingers: the kit's MOS mismatch scales with total W*L,
* so it draws as the separate units would, at a fraction of the simulation time.
Xs2f if2 vdd fixed2 vss sg13_hv_nmos w=8u l=0.5u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u
Xu2f fixed2 ipf vss vss sg13_hv_nmos w=34.2u l=14u ng=57 as=13.11p ad=13.11p ps=111.7u pd=111.7u  ; 57 unit fingers

* STAGE 2 GROUP 1
Xs2g0on if2 bit0 group2_0 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xs2g0off vdd trimb0 group2_0 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xu2g0 group2_0 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u  ; 1 unit finger

* STAGE 2 GROUP 2
Xs2g1on if2 bit1 group2_1 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xs2g1off vdd trimb1 group2_1 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xu2g1 group2_1 ipf vss vss sg13_hv_nmos w=1.2u l=14u ng=2 as=0.46p ad=0.46p ps=3.92u pd=3.92u  ; 2 unit fingers

* STAGE 2 GROUP 4
Xs2g2on if2 bit2 group2_2 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xs2g2off vdd trimb2 group2_2 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xu2g2 group2_2 ipf vss vss sg13_hv_nmos w=2.4u l=14u ng=4 as=0.92p ad=0.92p ps=7.84u pd=7.84u  ; 4 unit fingers

* STAGE 2 GROUP 8
Xs2g3on if2 bit3 group2_3 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xs2g3off vdd trimb3 group2_3 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xu2g3 group2_3 ipf vss vss sg13_hv_nmos w=4.8u l=14u ng=8 as=1.84p ad=1.84p ps=15.68u pd=15.68u  ; 8 unit fingers

* STAGE 2 GROUP 16
Xs2g4on if2 bit4 group2_4 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xs2g4off vdd trimb4 group2_4 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xu2g4 group2_4 ipf vss vss sg13_hv_nmos w=9.6u l=14u ng=16 as=3.68p ad=3.68p ps=31.36u pd=31.36u  ; 16 unit fingers

* OUTPUT WIRES
Xw2 if1 vss cparasitic c=20f
Xw3 if2 vss cparasitic c=20f

.ends tq_idac
