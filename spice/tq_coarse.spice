.subckt tq_coarse vdd vss c0 c1 c2 c3 ipf ipfw ibtw1 ibtw2 ibotaw

* TURN-ROUND
* ipf comes from the bias cell as a sourced current. An eighth of it is turned round
* into the PMOS diode, so the turn-round costs 0.6 uA.
Xn0 ipf ipf vss vss sg13_hv_nmos w=2.5u l=100u ng=1 as=0.95p ad=0.95p ps=5.76u pd=5.76u  ; ipf/8 a unit, V_GS near the idac reference's, so the bias output sees its usual drain
Xn1 ipf ipf vss vss sg13_hv_nmos w=2.5u l=100u ng=1 as=0.95p ad=0.95p ps=5.76u pd=5.76u
Xn2 ipf ipf vss vss sg13_hv_nmos w=2.5u l=100u ng=1 as=0.95p ad=0.95p ps=5.76u pd=5.76u
Xn3 ipf ipf vss vss sg13_hv_nmos w=2.5u l=100u ng=1 as=0.95p ad=0.95p ps=5.76u pd=5.76u
Xn4 ipf ipf vss vss sg13_hv_nmos w=2.5u l=100u ng=1 as=0.95p ad=0.95p ps=5.76u pd=5.76u
Xn5 ipf ipf vss vss sg13_hv_nmos w=2.5u l=100u ng=1 as=0.95p ad=0.95p ps=5.76u pd=5.76u
Xn6 ipf ipf vss vss sg13_hv_nmos w=2.5u l=100u ng=1 as=0.95p ad=0.95p ps=5.76u pd=5.76u
Xn7 ipf ipf vss vss sg13_hv_nmos w=2.5u l=100u ng=1 as=0.95p ad=0.95p ps=5.76u pd=5.76u
Xnc0 pdiode ipf vss vss sg13_hv_nmos w=2.5u l=100u ng=1 as=0.95p ad=0.95p ps=5.76u pd=5.76u  ; ipf/8 into the PMOS diode
Xpd0 pdiode pdiode vdd vdd sg13_hv_pmos w=4u l=16u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u  ; ipf/8 a unit, 0.4 V overdrive against the units' V_DS spread

* CODE INVERTERS
Xi0p cb0 c0 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xi0n cb0 c0 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xi1p cb1 c1 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xi1n cb1 c1 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xi2p cb2 c2 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xi2n cb2 c2 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xi3p cb3 c3 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xi3n cb3 c3 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u

* SERVO TAIL SELECT
* tsel_g is low, so its switch on, when c_g is high and c3 low.
Xnd0pa tsel0 c0 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xnd0pb tsel0 cb3 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xnd0na tsel0 c0 nand0 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xnd0nb nand0 cb3 vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xnd1pa tsel1 c1 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xnd1pb tsel1 cb3 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xnd1na tsel1 c1 nand1 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xnd1nb nand1 cb3 vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xnd2pa tsel2 c2 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xnd2pb tsel2 cb3 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xnd2na tsel2 c2 nand2 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xnd2nb nand2 cb3 vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

* HIGH-RANGE SELECT
* tselh_g is low when c_g and c3 are both high.
Xnh0pa tselh0 c0 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xnh0pb tselh0 c3 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xnh0na tselh0 c0 nandh0 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xnh0nb nandh0 c3 vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xnh1pa tselh1 c1 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xnh1pb tselh1 c3 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xnh1na tselh1 c1 nandh1 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xnh1nb nandh1 c3 vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xnh2pa tselh2 c2 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xnh2pb tselh2 c3 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xnh2na tselh2 c2 nandh2 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xnh2nb nandh2 c3 vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

* REFERENCE OUTPUT
* Unit k of group g carries ipf/8 and reaches ipfw through its group's switch, so ipfw = ipf n/8.
* A group that is off has its drain float up to vdd and draws nothing.
Xu0_0 ref0 pdiode vdd vdd sg13_hv_pmos w=4u l=16u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u  ; one instance a unit, as drawn
Xs0 ipfw cb0 ref0 vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xu1_0 ref1 pdiode vdd vdd sg13_hv_pmos w=4u l=16u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xu1_1 ref1 pdiode vdd vdd sg13_hv_pmos w=4u l=16u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xs1 ipfw cb1 ref1 vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xu2_0 ref2 pdiode vdd vdd sg13_hv_pmos w=4u l=16u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xu2_1 ref2 pdiode vdd vdd sg13_hv_pmos w=4u l=16u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xu2_2 ref2 pdiode vdd vdd sg13_hv_pmos w=4u l=16u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xu2_3 ref2 pdiode vdd vdd sg13_hv_pmos w=4u l=16u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xs2 ipfw cb2 ref2 vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xu3_0 ref3 pdiode vdd vdd sg13_hv_pmos w=4u l=16u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xu3_1 ref3 pdiode vdd vdd sg13_hv_pmos w=4u l=16u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xu3_2 ref3 pdiode vdd vdd sg13_hv_pmos w=4u l=16u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xu3_3 ref3 pdiode vdd vdd sg13_hv_pmos w=4u l=16u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xu3_4 ref3 pdiode vdd vdd sg13_hv_pmos w=4u l=16u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xu3_5 ref3 pdiode vdd vdd sg13_hv_pmos w=4u l=16u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xu3_6 ref3 pdiode vdd vdd sg13_hv_pmos w=4u l=16u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xu3_7 ref3 pdiode vdd vdd sg13_hv_pmos w=4u l=16u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xs3 ipfw cb3 ref3 vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

* AMPLITUDE-LOOP OTA TAIL
* 0.25 uA a step of n up to n = 8 (2 uA, as in the 1 MHz ring), then 62.5 nA a step.
* The gain stages' ig pole and the detector pole stay near 1.2 MHz whatever n, so a
* crossover that followed f all the way left 38 degrees of margin at n = 15, and half
* the step above n = 8 left 43 degrees.
* Each low group has a full-weight device, on while c3 is low, and a quarter-weight one, on
* while c3 is high.
Xo0 ota0 pdiode vdd vdd sg13_hv_pmos w=1.64u l=16u ng=1 as=0.623p ad=0.623p ps=4.04u pd=4.04u  ; 0.41 of a unit's W/L, 0.25 uA
Xso0 ibotaw tsel0 ota0 vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xoh0 otah0 pdiode vdd vdd sg13_hv_pmos w=0.41u l=16u ng=1 as=0.156p ad=0.156p ps=1.58u pd=1.58u  ; quarter weight, 62.5 nA
Xsoh0 ibotaw tselh0 otah0 vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xo1 ota1 pdiode vdd vdd sg13_hv_pmos w=3.28u l=16u ng=1 as=1.25p ad=1.25p ps=7.32u pd=7.32u
Xso1 ibotaw tsel1 ota1 vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xoh1 otah1 pdiode vdd vdd sg13_hv_pmos w=0.82u l=16u ng=1 as=0.312p ad=0.312p ps=2.4u pd=2.4u
Xsoh1 ibotaw tselh1 otah1 vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xo2 ota2 pdiode vdd vdd sg13_hv_pmos w=6.56u l=16u ng=1 as=2.49p ad=2.49p ps=13.88u pd=13.88u
Xso2 ibotaw tsel2 ota2 vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xoh2 otah2 pdiode vdd vdd sg13_hv_pmos w=1.64u l=16u ng=1 as=0.623p ad=0.623p ps=4.04u pd=4.04u
Xsoh2 ibotaw tselh2 otah2 vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xo3 ota3 pdiode vdd vdd sg13_hv_pmos w=13.12u l=16u ng=1 as=4.99p ad=4.99p ps=27u pd=27u
Xso3 ibotaw cb3 ota3 vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

* SERVO TAILS
* min(n, 8) steps of 31 nA: the low three groups only while c3 is low, the group of
* eight only while it is high. One switch a group, so no node floats between two off switches. 0.25 uA from n = 8 up, as in the 1 MHz ring.
Xt1_0 tail1_0 pdiode vdd vdd sg13_hv_pmos w=0.5u l=38u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u  ; 31 nA, a 1/19.5 copy of a unit
Xst1_0 ibtw1 tsel0 tail1_0 vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xt1_1 tail1_1 pdiode vdd vdd sg13_hv_pmos w=1u l=38u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xst1_1 ibtw1 tsel1 tail1_1 vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xt1_2 tail1_2 pdiode vdd vdd sg13_hv_pmos w=2u l=38u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xst1_2 ibtw1 tsel2 tail1_2 vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xt1_3 tail1_3 pdiode vdd vdd sg13_hv_pmos w=4u l=38u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xst1_3 ibtw1 cb3 tail1_3 vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xt2_0 tail2_0 pdiode vdd vdd sg13_hv_pmos w=0.5u l=38u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
Xst2_0 ibtw2 tsel0 tail2_0 vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xt2_1 tail2_1 pdiode vdd vdd sg13_hv_pmos w=1u l=38u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xst2_1 ibtw2 tsel1 tail2_1 vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xt2_2 tail2_2 pdiode vdd vdd sg13_hv_pmos w=2u l=38u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xst2_2 ibtw2 tsel2 tail2_2 vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xt2_3 tail2_3 pdiode vdd vdd sg13_hv_pmos w=4u l=38u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xst2_3 ibtw2 cb3 tail2_3 vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

* WIRE LOADS (ESTIMATED)
Xw1 pdiode vss cparasitic c=40f  ; gate line of every output
Xw2 ipf vss cparasitic c=20f
.ends tq_coarse
