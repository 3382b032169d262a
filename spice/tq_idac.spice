.subckt tq_idac vdd vss trim0 trim1 trim2 trim3 trim4 ipf if1 if2
* Drawn as part of tq_core (layout/idac.tcl): no estimated wire loads, the extraction has them.
* One instance per drawn unit, because the kit draws a width error per instance and a
* merged group would draw fewer errors than the array holds.

* REFERENCE
Xr01 ipf ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u  ; 2.5 x 200 um: sigma(I_U) near 0.17 % at V_GS near 1.2 V, I_U = ipf / 25
Xr02 ipf ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xr03 ipf ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xr04 ipf ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xr05 ipf ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xr06 ipf ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xr07 ipf ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xr08 ipf ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xr09 ipf ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xr10 ipf ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xr11 ipf ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xr12 ipf ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xr13 ipf ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xr14 ipf ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xr15 ipf ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xr16 ipf ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xr17 ipf ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xr18 ipf ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xr19 ipf ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xr20 ipf ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xr21 ipf ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xr22 ipf ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xr23 ipf ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xr24 ipf ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xr25 ipf ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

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
Xs1f if1 vdd fixed1 vss sg13_hv_nmos w=8u l=0.5u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u  ; 58 units through one switch, so they see the drain of the trimmed ones
Xu1f_01 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1f_02 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1f_03 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1f_04 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1f_05 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1f_06 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1f_07 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1f_08 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1f_09 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1f_10 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1f_11 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1f_12 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1f_13 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1f_14 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1f_15 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1f_16 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1f_17 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1f_18 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1f_19 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1f_20 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1f_21 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1f_22 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1f_23 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1f_24 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1f_25 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1f_26 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1f_27 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1f_28 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1f_29 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1f_30 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1f_31 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1f_32 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1f_33 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1f_34 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1f_35 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1f_36 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1f_37 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1f_38 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1f_39 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1f_40 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1f_41 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1f_42 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1f_43 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1f_44 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1f_45 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1f_46 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1f_47 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1f_48 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1f_49 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1f_50 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1f_51 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1f_52 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1f_53 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1f_54 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1f_55 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1f_56 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1f_57 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1f_58 fixed1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* STAGE 1 GROUP 1
Xs1g0on if1 bit0 group1_0 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xs1g0off vdd trimb0 group1_0 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xu1g0_01 group1_0 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* STAGE 1 GROUP 2
Xs1g1on if1 bit1 group1_1 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xs1g1off vdd trimb1 group1_1 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xu1g1_01 group1_1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1g1_02 group1_1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* STAGE 1 GROUP 4
Xs1g2on if1 bit2 group1_2 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xs1g2off vdd trimb2 group1_2 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xu1g2_01 group1_2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1g2_02 group1_2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1g2_03 group1_2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1g2_04 group1_2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* STAGE 1 GROUP 8
Xs1g3on if1 bit3 group1_3 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xs1g3off vdd trimb3 group1_3 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xu1g3_01 group1_3 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1g3_02 group1_3 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1g3_03 group1_3 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1g3_04 group1_3 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1g3_05 group1_3 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1g3_06 group1_3 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1g3_07 group1_3 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1g3_08 group1_3 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* STAGE 1 GROUP 16
Xs1g4on if1 bit4 group1_4 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xs1g4off vdd trimb4 group1_4 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xu1g4_01 group1_4 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1g4_02 group1_4 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1g4_03 group1_4 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1g4_04 group1_4 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1g4_05 group1_4 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1g4_06 group1_4 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1g4_07 group1_4 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1g4_08 group1_4 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1g4_09 group1_4 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1g4_10 group1_4 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1g4_11 group1_4 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1g4_12 group1_4 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1g4_13 group1_4 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1g4_14 group1_4 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1g4_15 group1_4 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu1g4_16 group1_4 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* STAGE 2 FIXED UNITS
Xs2f if2 vdd fixed2 vss sg13_hv_nmos w=8u l=0.5u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u  ; 58 units through one switch, so they see the drain of the trimmed ones
Xu2f_01 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2f_02 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2f_03 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2f_04 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2f_05 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2f_06 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2f_07 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2f_08 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2f_09 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2f_10 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2f_11 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2f_12 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2f_13 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2f_14 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2f_15 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2f_16 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2f_17 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2f_18 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2f_19 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2f_20 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2f_21 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2f_22 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2f_23 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2f_24 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2f_25 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2f_26 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2f_27 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2f_28 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2f_29 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2f_30 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2f_31 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2f_32 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2f_33 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2f_34 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2f_35 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2f_36 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2f_37 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2f_38 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2f_39 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2f_40 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2f_41 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2f_42 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2f_43 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2f_44 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2f_45 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2f_46 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2f_47 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2f_48 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2f_49 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2f_50 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2f_51 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2f_52 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2f_53 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2f_54 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2f_55 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2f_56 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2f_57 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2f_58 fixed2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* STAGE 2 GROUP 1
Xs2g0on if2 bit0 group2_0 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xs2g0off vdd trimb0 group2_0 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xu2g0_01 group2_0 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* STAGE 2 GROUP 2
Xs2g1on if2 bit1 group2_1 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xs2g1off vdd trimb1 group2_1 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xu2g1_01 group2_1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2g1_02 group2_1 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* STAGE 2 GROUP 4
Xs2g2on if2 bit2 group2_2 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xs2g2off vdd trimb2 group2_2 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xu2g2_01 group2_2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2g2_02 group2_2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2g2_03 group2_2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2g2_04 group2_2 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* STAGE 2 GROUP 8
Xs2g3on if2 bit3 group2_3 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xs2g3off vdd trimb3 group2_3 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xu2g3_01 group2_3 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2g3_02 group2_3 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2g3_03 group2_3 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2g3_04 group2_3 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2g3_05 group2_3 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2g3_06 group2_3 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2g3_07 group2_3 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2g3_08 group2_3 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* STAGE 2 GROUP 16
Xs2g4on if2 bit4 group2_4 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xs2g4off vdd trimb4 group2_4 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xu2g4_01 group2_4 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2g4_02 group2_4 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2g4_03 group2_4 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2g4_04 group2_4 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2g4_05 group2_4 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2g4_06 group2_4 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2g4_07 group2_4 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2g4_08 group2_4 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2g4_09 group2_4 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2g4_10 group2_4 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2g4_11 group2_4 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2g4_12 group2_4 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2g4_13 group2_4 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2g4_14 group2_4 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2g4_15 group2_4 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xu2g4_16 group2_4 ipf vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* DUMMIES
* Two edge columns and both ends of the centre column, every terminal on vss as drawn
Xd001 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd002 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd003 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd004 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd005 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd006 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd007 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd008 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd009 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd010 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd011 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd012 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd013 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd014 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd015 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd016 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd017 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd018 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd019 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd020 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd021 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd022 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd023 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd024 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd025 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd026 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd027 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd028 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd029 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd030 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd031 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd032 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd033 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd034 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd035 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd036 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd037 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd038 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd039 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd040 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd041 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd042 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd043 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd044 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd045 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd046 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd047 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd048 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd049 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd050 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd051 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd052 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd053 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd054 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd055 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd056 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd057 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd058 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd059 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd060 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd061 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd062 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd063 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd064 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd065 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd066 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd067 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd068 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd069 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd070 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd071 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd072 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd073 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd074 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd075 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd076 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd077 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd078 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd079 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd080 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd081 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd082 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd083 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd084 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd085 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd086 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd087 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd088 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd089 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd090 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd091 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd092 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd093 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd094 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd095 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd096 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd097 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd098 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd099 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd100 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd101 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd102 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd103 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd104 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd105 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd106 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd107 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd108 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd109 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd110 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd111 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd112 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd113 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd114 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd115 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd116 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd117 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd118 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd119 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd120 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd121 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd122 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd123 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd124 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd125 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd126 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd127 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd128 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd129 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd130 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd131 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd132 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd133 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd134 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd135 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd136 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd137 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd138 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd139 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd140 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd141 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xd142 vss vss vss vss sg13_hv_nmos w=2.5u l=200u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
.ends tq_idac
