.subckt tq_wservo vdd vss sp sn ib it cp cn

* INPUT FILTER
Xrf1 sp fp vss rppd w=0.5u l=486u  ; 250 kohm, 160 kHz with the 2 pF across, so it takes little phase at the servo crossover
Xrf2 sn fn vss rppd w=0.5u l=486u
Xcf1 fp fn cap_cmim w=25.8u l=25.8u  ; 1 pF, plates swapped in the pair
Xcf2 fn fp cap_cmim w=25.8u l=25.8u

* BIAS
Xm1 ib ib vss vss sg13_hv_nmos w=10u l=2u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
Xm2 pb ib vss vss sg13_hv_nmos w=2.5u l=2u ng=1 as=0.95p ad=0.95p ps=5.76u pd=5.76u  ; 0.5 uA, a quarter of the 1 MHz servo's, for the supply current at n = 15
Xm3 pb pb vdd vdd sg13_hv_pmos w=2.5u l=2u ng=1 as=0.95p ad=0.95p ps=5.76u pd=5.76u

* OTA
* The tail comes in at it from the coarse mirror, 0.25 uA * min(n, 8)/8, so the crossover
* follows f below 1 MHz while the correction range stays with ib.
Xm5 dn fp it it sg13_hv_pmos w=40u l=5u ng=1 as=15.2p ad=15.2p ps=80.76u pd=80.76u  ; 200 um2, 0.3 mV sigma
Xm6 int fn it it sg13_hv_pmos w=40u l=5u ng=1 as=15.2p ad=15.2p ps=80.76u pd=80.76u
Xm7 dn dn vss vss sg13_hv_nmos w=10u l=40u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u  ; long load, small share of the offset
Xm8 int dn vss vss sg13_hv_nmos w=10u l=40u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u

* INTEGRATOR
* The integrator hangs on the steering reference, not on vss, so it powers up
* balanced with ref. Referred to vss it started at 0 V, a full 1.5 uA off balance,
* and the 0.25 uA OTA took about 50 us to slew it back.
Xci int ref cap_cmim w=77.5u l=77.5u  ; 9 pF, 10 kHz loop

* STEERING REFERENCE
Xm9 ref pb vdd vdd sg13_hv_pmos w=2.5u l=2u ng=1 as=0.95p ad=0.95p ps=5.76u pd=5.76u  ; 0.5 uA at the density of Xm12 and Xm13, so ref sits at their gate voltage
Xm10 ref ref rs vss sg13_hv_nmos w=3.33u l=2u ng=1 as=1.27p ad=1.27p ps=7.42u pd=7.42u
Xm11 rs rs vss vss sg13_hv_nmos w=2.5u l=2u ng=1 as=0.95p ad=0.95p ps=5.76u pd=5.76u

* CORRECTION CURRENT
* The sinks and the sources both carry 3 uA, so the common-mode current into the
* sensed nodes is zero apart from mismatch (well under 2 uA).
Xm12 cp int sa vss sg13_hv_nmos w=10u l=2u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
Xm13 cn ref sb vss sg13_hv_nmos w=10u l=2u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
Xrs sa sb vss rppd w=0.5u l=2140u  ; 1.1 Mohm degeneration, about 20 kHz through a gain stage's followers
Xm14 sa ib vss vss sg13_hv_nmos w=7.5u l=2u ng=1 as=2.85p ad=2.85p ps=15.76u pd=15.76u  ; 1.5 uA
Xm15 sb ib vss vss sg13_hv_nmos w=7.5u l=2u ng=1 as=2.85p ad=2.85p ps=15.76u pd=15.76u
Xm16 cp pb vdd vdd sg13_hv_pmos w=7.5u l=2u ng=1 as=2.85p ad=2.85p ps=15.76u pd=15.76u  ; 1.5 uA
Xm17 cn pb vdd vdd sg13_hv_pmos w=7.5u l=2u ng=1 as=2.85p ad=2.85p ps=15.76u pd=15.76u

* WIRE LOADS (ESTIMATED)
Xw1 fp vss cparasitic c=10f
Xw2 fn vss cparasitic c=10f
Xw3 int vss cparasitic c=10f
.ends tq_wservo
