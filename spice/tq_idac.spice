.subckt tq_idac vdd vss trim0 trim1 trim2 trim3 trim4 ipf if1 if2
.param nref=27  ; reference fingers, I_U = ipf / nref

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
Xs1f if1 vdd fixed1 vss sg13_hv_nmos w=8u l=0.5u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u
Xu1f00 fixed1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1f01 fixed1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1f02 fixed1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1f03 fixed1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1f04 fixed1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1f05 fixed1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1f06 fixed1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1f07 fixed1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1f08 fixed1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1f09 fixed1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1f10 fixed1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1f11 fixed1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1f12 fixed1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1f13 fixed1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1f14 fixed1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1f15 fixed1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1f16 fixed1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1f17 fixed1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1f18 fixed1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1f19 fixed1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1f20 fixed1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1f21 fixed1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1f22 fixed1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1f23 fixed1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1f24 fixed1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1f25 fixed1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1f26 fixed1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1f27 fixed1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1f28 fixed1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1f29 fixed1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1f30 fixed1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1f31 fixed1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1f32 fixed1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1f33 fixed1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1f34 fixed1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1f35 fixed1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1f36 fixed1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1f37 fixed1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1f38 fixed1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1f39 fixed1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1f40 fixed1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1f41 fixed1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1f42 fixed1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1f43 fixed1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1f44 fixed1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1f45 fixed1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1f46 fixed1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1f47 fixed1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1f48 fixed1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1f49 fixed1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1f50 fixed1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1f51 fixed1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1f52 fixed1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1f53 fixed1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1f54 fixed1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1f55 fixed1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1f56 fixed1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u

* STAGE 1 GROUP 1
Xs1g0on if1 bit0 group1_0 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xs1g0off vdd trimb0 group1_0 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xu1g0_00 group1_0 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u

* STAGE 1 GROUP 2
Xs1g1on if1 bit1 group1_1 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xs1g1off vdd trimb1 group1_1 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xu1g1_00 group1_1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1g1_01 group1_1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u

* STAGE 1 GROUP 4
Xs1g2on if1 bit2 group1_2 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xs1g2off vdd trimb2 group1_2 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xu1g2_00 group1_2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1g2_01 group1_2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1g2_02 group1_2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1g2_03 group1_2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u

* STAGE 1 GROUP 8
Xs1g3on if1 bit3 group1_3 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xs1g3off vdd trimb3 group1_3 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xu1g3_00 group1_3 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1g3_01 group1_3 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1g3_02 group1_3 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1g3_03 group1_3 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1g3_04 group1_3 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1g3_05 group1_3 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1g3_06 group1_3 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1g3_07 group1_3 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u

* STAGE 1 GROUP 16
Xs1g4on if1 bit4 group1_4 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xs1g4off vdd trimb4 group1_4 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xu1g4_00 group1_4 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1g4_01 group1_4 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1g4_02 group1_4 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1g4_03 group1_4 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1g4_04 group1_4 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1g4_05 group1_4 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1g4_06 group1_4 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1g4_07 group1_4 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1g4_08 group1_4 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1g4_09 group1_4 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1g4_10 group1_4 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1g4_11 group1_4 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1g4_12 group1_4 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1g4_13 group1_4 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1g4_14 group1_4 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu1g4_15 group1_4 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u

* STAGE 2 FIXED UNITS
* Every unit drain goes through a switch, so the 57 fixed units see the same drain as the trimmed ones.
Xs2f if2 vdd fixed2 vss sg13_hv_nmos w=8u l=0.5u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u
Xu2f00 fixed2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2f01 fixed2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2f02 fixed2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2f03 fixed2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2f04 fixed2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2f05 fixed2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2f06 fixed2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2f07 fixed2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2f08 fixed2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2f09 fixed2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2f10 fixed2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2f11 fixed2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2f12 fixed2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2f13 fixed2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2f14 fixed2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2f15 fixed2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2f16 fixed2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2f17 fixed2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2f18 fixed2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2f19 fixed2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2f20 fixed2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2f21 fixed2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2f22 fixed2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2f23 fixed2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2f24 fixed2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2f25 fixed2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2f26 fixed2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2f27 fixed2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2f28 fixed2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2f29 fixed2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2f30 fixed2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2f31 fixed2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2f32 fixed2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2f33 fixed2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2f34 fixed2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2f35 fixed2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2f36 fixed2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2f37 fixed2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2f38 fixed2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2f39 fixed2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2f40 fixed2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2f41 fixed2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2f42 fixed2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2f43 fixed2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2f44 fixed2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2f45 fixed2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2f46 fixed2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2f47 fixed2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2f48 fixed2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2f49 fixed2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2f50 fixed2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2f51 fixed2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2f52 fixed2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2f53 fixed2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2f54 fixed2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2f55 fixed2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2f56 fixed2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u

* STAGE 2 GROUP 1
Xs2g0on if2 bit0 group2_0 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xs2g0off vdd trimb0 group2_0 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xu2g0_00 group2_0 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u

* STAGE 2 GROUP 2
Xs2g1on if2 bit1 group2_1 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xs2g1off vdd trimb1 group2_1 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xu2g1_00 group2_1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2g1_01 group2_1 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u

* STAGE 2 GROUP 4
Xs2g2on if2 bit2 group2_2 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xs2g2off vdd trimb2 group2_2 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xu2g2_00 group2_2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2g2_01 group2_2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2g2_02 group2_2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2g2_03 group2_2 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u

* STAGE 2 GROUP 8
Xs2g3on if2 bit3 group2_3 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xs2g3off vdd trimb3 group2_3 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xu2g3_00 group2_3 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2g3_01 group2_3 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2g3_02 group2_3 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2g3_03 group2_3 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2g3_04 group2_3 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2g3_05 group2_3 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2g3_06 group2_3 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2g3_07 group2_3 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u

* STAGE 2 GROUP 16
Xs2g4on if2 bit4 group2_4 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xs2g4off vdd trimb4 group2_4 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xu2g4_00 group2_4 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2g4_01 group2_4 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2g4_02 group2_4 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2g4_03 group2_4 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2g4_04 group2_4 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2g4_05 group2_4 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2g4_06 group2_4 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2g4_07 group2_4 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2g4_08 group2_4 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2g4_09 group2_4 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2g4_10 group2_4 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2g4_11 group2_4 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2g4_12 group2_4 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2g4_13 group2_4 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2g4_14 group2_4 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
Xu2g4_15 group2_4 ipf vss vss sg13_hv_nmos w=0.6u l=14u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u

* OUTPUT WIRES
Xw2 if1 vss cparasitic c=20f
Xw3 if2 vss cparasitic c=20f

.ends tq_idac
