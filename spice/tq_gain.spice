.subckt tq_gain vdd vss inp inn ig ib adjp adjn outp outn

* ZTAT BIAS
Xmb ib ib vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xmb1 pbias ib vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xmp0 pbias pbias vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xmpf1 adjp pbias vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u  ; 2 uA follower bias
Xmpf2 adjn pbias vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xmpc comp pbias vdd vdd sg13_hv_pmos w=6u l=4u ng=1 as=2.28p ad=2.28p ps=12.76u pd=12.76u  ; 3 uA, one eighth of the load total

* INPUT FOLLOWERS
* The offset servo of the next ring node pair trims the follower currents at
* adjp/adjn, so the pair below runs balanced whatever offset the all-pass
* stage ahead hands it.
Xmf1 vss inp adjp adjp sg13_hv_pmos w=16u l=4u ng=2 as=6.08p ad=6.08p ps=32.76u pd=32.76u  ; 64 um2 against offset, pair V_CE above 0.6 V at fast_hot
Xmf2 vss inn adjn adjn sg13_hv_pmos w=16u l=4u ng=2 as=6.08p ad=6.08p ps=32.76u pd=32.76u

* GAIN PAIR
* Four units a side halve the pair's offset, which would otherwise add HD2 that the servo cannot remove.
Xq1a outn adjp emitp vss npn13G2 Nx=1 selft=0
Xq1b outn adjp emitp vss npn13G2 Nx=1 selft=0
Xq1c outn adjp emitp vss npn13G2 Nx=1 selft=0
Xq1d outn adjp emitp vss npn13G2 Nx=1 selft=0
Xq2a outp adjn emitn vss npn13G2 Nx=1 selft=0
Xq2b outp adjn emitn vss npn13G2 Nx=1 selft=0
Xq2c outp adjn emitn vss npn13G2 Nx=1 selft=0
Xq2d outp adjn emitn vss npn13G2 Nx=1 selft=0
Xre1 emitp tail vss rppd w=2u l=3.23u  ; 420 ohm, gain 5.45 at full I_G into the attenuator
Xre2 emitn tail vss rppd w=2u l=3.23u

* GAIN CURRENT
* The AGC sources ig into this diode (PTAT, 2 to 4.6 uA at 27 C). The port sits at 0.65 to 0.85 V,
* so the steering drain must comply down to 0.6 V. The tail gets four times ig.
* The ig node is a pole of the amplitude loop. Twice the current into half the gate area of a
* 1:8 mirror at 17 um puts it near 1.2 MHz (0.33 MHz before), well above the loop's crossover.
Xmg ig ig vss vss sg13_hv_nmos w=24u l=12u ng=1 as=9.12p ad=9.12p ps=48.76u pd=48.76u  ; 288 um2, its offset sets the I/Q gain match
Xmt tail ig vss vss sg13_hv_nmos w=96u l=12u ng=8 as=36.48p ad=36.48p ps=198.08u pd=198.08u  ; 1:4, 17 uA at full I_G

* COMPLEMENT SINKS
* The outputs also sink eight times (3 uA - ig/2), so the loads always carry 24 uA and V_L does not move with I_G.
Xmg1 comp ig vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u  ; half of Xmg's W/L
Xmc comp comp vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xmo1 outp comp vss vss sg13_hv_nmos w=16u l=4u ng=4 as=6.08p ad=6.08p ps=35.04u pd=35.04u
Xmo2 outn comp vss vss sg13_hv_nmos w=16u l=4u ng=4 as=6.08p ad=6.08p ps=35.04u pd=35.04u

* LOADS
Xd1 vdd vdd top vss npn13G2 Nx=1 selft=0  ; six units at 4 uA
Xd2 vdd vdd top vss npn13G2 Nx=1 selft=0
Xd3 vdd vdd top vss npn13G2 Nx=1 selft=0
Xd4 vdd vdd top vss npn13G2 Nx=1 selft=0
Xd5 vdd vdd top vss npn13G2 Nx=1 selft=0
Xd6 vdd vdd top vss npn13G2 Nx=1 selft=0
Xrl1 top outp vss rppd w=1u l=138u  ; 36 kohm, 0.45 V at 12 uA
Xrl2 top outn vss rppd w=1u l=138u

* WIRE LOADS (ESTIMATED)
Xw1 adjp vss cparasitic c=10f
Xw2 adjn vss cparasitic c=10f
Xw3 top vss cparasitic c=10f
.ends
