.subckt tq_gain vdd vss inp inn ig ib outp outn

* ZTAT BIAS
Xmb ib ib vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xmb1 pbias ib vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xmp0 pbias pbias vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xmpf1 basep pbias vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u  ; 2 uA follower bias
Xmpf2 basen pbias vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xmpc comp pbias vdd vdd sg13_hv_pmos w=6u l=4u ng=1 as=2.28p ad=2.28p ps=12.76u pd=12.76u  ; 3 uA, one eighth of the load total

* INPUT FOLLOWERS
Xmf1 vss inp basep basep sg13_hv_pmos w=16u l=4u ng=2 as=6.08p ad=6.08p ps=32.76u pd=32.76u  ; 64 um2 against offset, pair V_CE above 0.6 V at fast_hot
Xmf2 vss inn basen basen sg13_hv_pmos w=16u l=4u ng=2 as=6.08p ad=6.08p ps=32.76u pd=32.76u

* GAIN PAIR
* Four units a side halve the pair's offset, which would otherwise add HD2 that the servo cannot remove.
Xq1a outn basep emitp vss npn13G2 Nx=1
Xq1b outn basep emitp vss npn13G2 Nx=1
Xq1c outn basep emitp vss npn13G2 Nx=1
Xq1d outn basep emitp vss npn13G2 Nx=1
Xq2a outp basen emitn vss npn13G2 Nx=1
Xq2b outp basen emitn vss npn13G2 Nx=1
Xq2c outp basen emitn vss npn13G2 Nx=1
Xq2d outp basen emitn vss npn13G2 Nx=1
Xre1 emitp tail vss rppd w=2u l=3.23u  ; 420 ohm, gain 5.45 at full I_G into the attenuator
Xre2 emitn tail vss rppd w=2u l=3.23u

* GAIN CURRENT
* The AGC sources ig into this diode (PTAT, 1 to 2 uA at 27 C). The port sits at 0.65 to 0.85 V,
* so the steering drain must comply down to 0.6 V. The tail gets eight times ig.
Xmg ig ig vss vss sg13_hv_nmos w=12u l=12u ng=1 as=4.56p ad=4.56p ps=24.76u pd=24.76u  ; 144 um2, its offset sets the I/Q gain match
Xmt tail ig vss vss sg13_hv_nmos w=96u l=12u ng=8 as=36.48p ad=36.48p ps=198.08u pd=198.08u  ; 1:8, 17 uA at full I_G

* COMPLEMENT SINKS
* The outputs also sink eight times (3 uA - ig), so the loads always carry 24 uA and V_L does not move with I_G.
Xmg1 comp ig vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xmc comp comp vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xmo1 outp comp vss vss sg13_hv_nmos w=16u l=4u ng=4 as=6.08p ad=6.08p ps=35.04u pd=35.04u
Xmo2 outn comp vss vss sg13_hv_nmos w=16u l=4u ng=4 as=6.08p ad=6.08p ps=35.04u pd=35.04u

* LOADS
Xd1 vdd vdd top vss npn13G2 Nx=1  ; six units at 4 uA
Xd2 vdd vdd top vss npn13G2 Nx=1
Xd3 vdd vdd top vss npn13G2 Nx=1
Xd4 vdd vdd top vss npn13G2 Nx=1
Xd5 vdd vdd top vss npn13G2 Nx=1
Xd6 vdd vdd top vss npn13G2 Nx=1
Xrl1 top outp vss rppd w=1u l=138u  ; 36 kohm, 0.45 V at 12 uA
Xrl2 top outn vss rppd w=1u l=138u

* WIRE LOADS (ESTIMATED)
Xw1 basep vss cparasitic c=10f
Xw2 basen vss cparasitic c=10f
Xw3 top vss cparasitic c=10f
.ends
