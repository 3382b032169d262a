amplitude detectors against the replica at three amplitudes

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* BIAS REFERENCES
* The references are V/R through a kit rppd, as in the bias cell, so they follow the resistor corner.
Vztat zset 0 0.104  ; 2 uA through 52 kohm
Xrz zset zsense 0 rppd w=1u l=200u
Vzsense zsense 0 0
Bptat pset 0 V=0.104*(temper+273.15)/300.15
Xrp pset psense 0 rppd w=1u l=200u
Vpsense psense 0 0
Fz zdiode 0 Vzsense 1
Fp pdiode 0 Vpsense 1
Xmzd zdiode zdiode vbench vbench sg13_hv_pmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xmpd pdiode pdiode vbench vbench sg13_hv_pmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u

* RING LEVEL
Xd1 vbench vbench dtop 0 npn13G2 Nx=1
Xrl dtop ring 0 rppd w=1u l=288u  ; 75 kohm, 0.45 V at 6 uA
Iring ring 0 6u

* ENABLE
* en is held low for 1 us to show the reset level, then rises in 10 ns through 1 kohm.
Ven ensrc 0 pwl(0 0 1u 0 1.01u {vdd})
Xren ensrc en 0 rppd w=1u l=3.85u
Venhigh enhsrc 0 {vdd}
Xrenh enhsrc enhigh 0 rppd w=1u l=3.85u

* START LEVELS
* The 120 mVpp detector starts near its high clamp, because the OTA needs far longer than this run to get there from reset.
.ic v(x2.filter)=1.5 v(x2.zero)=1.5

* DETECTOR AT 80 MVPP
Vi0p si0p ring dc 0 sin(0 0.02 1Meg 0 0 90)
Vi0n si0n ring dc 0 sin(0 -0.02 1Meg 0 0 90)
Vq0p sq0p ring dc 0 sin(0 0.02 1Meg)
Vq0n sq0n ring dc 0 sin(0 -0.02 1Meg)
Xri0p si0p ip0 0 rppd w=1u l=92.3u  ; 24 kohm source
Xri0n si0n in0 0 rppd w=1u l=92.3u
Xrq0p sq0p qp0 0 rppd w=1u l=92.3u
Xrq0n sq0n qn0 0 rppd w=1u l=92.3u
Xmz0 izr0 zdiode vbench vbench sg13_hv_pmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xmp0 ib0 pdiode vbench vbench sg13_hv_pmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Vdd0 vdd0 0 {vdd}
X0 vdd0 0 ip0 in0 qp0 qn0 izr0 ib0 en ig1_0 ig2_0 tq_agc
Vg1_0 ig1_0 g1_0 0
Vg2_0 ig2_0 g2_0 0
Xl1_0 g1_0 g1_0 0 0 sg13_hv_nmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u  ; the gain stage's ig diode
Xl2_0 g2_0 g2_0 0 0 sg13_hv_nmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u

* DETECTOR AT 100 MVPP
Vi1p si1p ring dc 0 sin(0 0.025 1Meg 0 0 90)
Vi1n si1n ring dc 0 sin(0 -0.025 1Meg 0 0 90)
Vq1p sq1p ring dc 0 sin(0 0.025 1Meg)
Vq1n sq1n ring dc 0 sin(0 -0.025 1Meg)
Xri1p si1p ip1 0 rppd w=1u l=92.3u
Xri1n si1n in1 0 rppd w=1u l=92.3u
Xrq1p sq1p qp1 0 rppd w=1u l=92.3u
Xrq1n sq1n qn1 0 rppd w=1u l=92.3u
Xmz1 izr1 zdiode vbench vbench sg13_hv_pmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xmp1 ib1 pdiode vbench vbench sg13_hv_pmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Vdd1 vdd1 0 {vdd}
X1 vdd1 0 ip1 in1 qp1 qn1 izr1 ib1 en ig1_1 ig2_1 tq_agc
Vg1_1 ig1_1 g1_1 0
Vg2_1 ig2_1 g2_1 0
Xl1_1 g1_1 g1_1 0 0 sg13_hv_nmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xl2_1 g2_1 g2_1 0 0 sg13_hv_nmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u

* DETECTOR AT 120 MVPP
Vi2p si2p ring dc 0 sin(0 0.03 1Meg 0 0 90)
Vi2n si2n ring dc 0 sin(0 -0.03 1Meg 0 0 90)
Vq2p sq2p ring dc 0 sin(0 0.03 1Meg)
Vq2n sq2n ring dc 0 sin(0 -0.03 1Meg)
Xri2p si2p ip2 0 rppd w=1u l=92.3u
Xri2n si2n in2 0 rppd w=1u l=92.3u
Xrq2p sq2p qp2 0 rppd w=1u l=92.3u
Xrq2n sq2n qn2 0 rppd w=1u l=92.3u
Xmz2 izr2 zdiode vbench vbench sg13_hv_pmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xmp2 ib2 pdiode vbench vbench sg13_hv_pmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Vdd2 vdd2 0 {vdd}
X2 vdd2 0 ip2 in2 qp2 qn2 izr2 ib2 enhigh ig1_2 ig2_2 tq_agc
Vg1_2 ig1_2 g1_2 0
Vg2_2 ig2_2 g2_2 0
Xl1_2 g1_2 g1_2 0 0 sg13_hv_nmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xl2_2 g2_2 g2_2 0 0 sg13_hv_nmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
* DETECTOR OFFSET
* Three more instances take a DC input of pi/4 of the 50 mV peak, with the I and then the Q
* sign flipped. Half the change of the detector sum (Xmpd's current) when one sign flips is
* that detector's offset current: its transconductor offset, plus the rectifier's gain error
* at the weight it has in the ripple at f (pi/8 of the 1 uA peak, as this input gives).
Vi3p si3p ring dc 0.019635
Vi3n si3n ring dc -0.019635
Vq3p sq3p ring dc 0.019635
Vq3n sq3n ring dc -0.019635
Vi4p si4p ring dc -0.019635
Vi4n si4n ring dc 0.019635
Vq4p sq4p ring dc 0.019635
Vq4n sq4n ring dc -0.019635
Vi5p si5p ring dc 0.019635
Vi5n si5n ring dc -0.019635
Vq5p sq5p ring dc -0.019635
Vq5n sq5n ring dc 0.019635
Xri3p si3p ip3 0 rppd w=1u l=92.3u
Xri3n si3n in3 0 rppd w=1u l=92.3u
Xrq3p sq3p qp3 0 rppd w=1u l=92.3u
Xrq3n sq3n qn3 0 rppd w=1u l=92.3u
Xmz3 izr3 zdiode vbench vbench sg13_hv_pmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xmp3 ib3 pdiode vbench vbench sg13_hv_pmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Vdd3 vdd3 0 {vdd}
X3 vdd3 0 ip3 in3 qp3 qn3 izr3 ib3 enhigh ig1_3 ig2_3 tq_agc
Xl1_3 ig1_3 ig1_3 0 0 sg13_hv_nmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xl2_3 ig2_3 ig2_3 0 0 sg13_hv_nmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xri4p si4p ip4 0 rppd w=1u l=92.3u
Xri4n si4n in4 0 rppd w=1u l=92.3u
Xrq4p sq4p qp4 0 rppd w=1u l=92.3u
Xrq4n sq4n qn4 0 rppd w=1u l=92.3u
Xmz4 izr4 zdiode vbench vbench sg13_hv_pmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xmp4 ib4 pdiode vbench vbench sg13_hv_pmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Vdd4 vdd4 0 {vdd}
X4 vdd4 0 ip4 in4 qp4 qn4 izr4 ib4 enhigh ig1_4 ig2_4 tq_agc
Xl1_4 ig1_4 ig1_4 0 0 sg13_hv_nmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xl2_4 ig2_4 ig2_4 0 0 sg13_hv_nmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xri5p si5p ip5 0 rppd w=1u l=92.3u
Xri5n si5n in5 0 rppd w=1u l=92.3u
Xrq5p sq5p qp5 0 rppd w=1u l=92.3u
Xrq5n sq5n qn5 0 rppd w=1u l=92.3u
Xmz5 izr5 zdiode vbench vbench sg13_hv_pmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xmp5 ib5 pdiode vbench vbench sg13_hv_pmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Vdd5 vdd5 0 {vdd}
X5 vdd5 0 ip5 in5 qp5 qn5 izr5 ib5 enhigh ig1_5 ig2_5 tq_agc
Xl1_5 ig1_5 ig1_5 0 0 sg13_hv_nmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xl2_5 ig2_5 ig2_5 0 0 sg13_hv_nmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
.control
save v(x0.sensed) v(x0.senser) v(x0.filter) i(vg1_0) i(vg2_0) v(x1.sensed) v(x1.senser) v(x1.filter) i(vdd1) v(x2.sensed) v(x2.senser) v(x2.filter) i(vg1_2) i(vg2_2)
save v(x1.colpi) v(x1.emi1) v(x1.colni) v(x1.emi2) v(x1.colpq) v(x1.emq1) v(x1.colnq) v(x1.emq2) v(x1.cascri) v(x1.recti) v(x1.cascrq) v(x1.rectq) v(x1.cascrr) v(x1.rectr)
save @n.x3.xmpd.nsg13_hv_pmos[ids] @n.x4.xmpd.nsg13_hv_pmos[ids] @n.x5.xmpd.nsg13_hv_pmos[ids]
save v(x2.colpi) v(x2.emi1) v(x2.colni) v(x2.emi2) v(x2.cascri) v(x2.recti) v(x2.cascrq) v(x2.rectq)
tran 10n 20u 0 10n
linearize
let reset_level = v(x0.filter)[90]  ; 0.9 us, en still low
if reset_level > 0.1
  echo "the filter node was not reset while en was low"
  quit 1
end
let last = length(time) - 1
let window = time ge 14u
let frac = mean(window)

* DETECTOR AGAINST REPLICA
let m0 = 1e3*mean(window*(v(x0.sensed)-v(x0.senser)))/frac
let m1 = 1e3*mean(window*(v(x1.sensed)-v(x1.senser)))/frac
let m2 = 1e3*mean(window*(v(x2.sensed)-v(x2.senser)))/frac
echo "balance_80_mv = $&m0"
echo "balance_100_mv = $&m1"
echo "balance_120_mv = $&m2"
let amp = 0
if m0 < 0
  if m1 >= 0
    let amp = 80 - 20*m0/(m1 - m0)
  end
end
if m1 < 0
  if m2 >= 0
    let amp = 100 - 20*m1/(m2 - m1)
  end
end
if amp = 0
  echo "the detector sum does not cross the replica between 80 and 120 mVpp"
  quit 1
end
echo "amp_balance_mvpp = $&amp"

* DETECTOR OFFSET
let sum_pp = -1
let sum_np = -1
let sum_pn = -1
let sum_pp = 1e9*mean(window*@n.x3.xmpd.nsg13_hv_pmos[ids])/frac
let sum_np = 1e9*mean(window*@n.x4.xmpd.nsg13_hv_pmos[ids])/frac
let sum_pn = 1e9*mean(window*@n.x5.xmpd.nsg13_hv_pmos[ids])/frac
if sum_pp <= 0 | sum_np <= 0 | sum_pn <= 0
  echo "no detector current from the offset instances"
  quit 1
end
let offset_i = (sum_pp - sum_np)/2
let offset_q = (sum_pp - sum_pn)/2
echo "det_sum_na = $&sum_pp"
echo "offset_i_na = $&offset_i"
echo "offset_q_na = $&offset_q"

* STEERING AT THE CLAMPS
let full1 = 1e6*i(vg1_0)[last]
let full2 = 1e6*i(vg2_0)[last]
let min1 = 1e6*i(vg1_2)[last]
let min2 = 1e6*i(vg2_2)[last]
let match = 100*(full1 - full2)/full1
let filter_full = v(x0.filter)[last]
let filter_mid = v(x1.filter)[last]
let filter_min = v(x2.filter)[last]
echo "ig_full_ua = $&full1"
echo "ig_min_ua = $&min1"
echo "ig_match_pct = $&match"
echo "filter_reset_v = $&reset_level"
echo "filter_full_v = $&filter_full"
echo "filter_100_v = $&filter_mid"
echo "filter_min_v = $&filter_min"

* SUPPLY AND V_CE
let idd = -1e6*mean(window*i(vdd1))/frac
echo "idd_ua = $&idd"
let vce = vector(12)
let vce[0] = vecmax(v(x1.colpi)-v(x1.emi1))
let vce[1] = vecmax(v(x1.colni)-v(x1.emi2))
let vce[2] = vecmax(v(x1.colpq)-v(x1.emq1))
let vce[3] = vecmax(v(x1.colnq)-v(x1.emq2))
let vce[4] = vecmax(v(x1.cascri)-v(x1.recti))
let vce[5] = vecmax(v(x1.cascrq)-v(x1.rectq))
let vce[6] = vecmax(v(x1.cascrr)-v(x1.rectr))
let vce[7] = vecmax(v(x2.colpi)-v(x2.emi1))
let vce[8] = vecmax(v(x2.colni)-v(x2.emi2))
let vce[9] = vecmax(v(x2.cascri)-v(x2.recti))
let vce[10] = vecmax(v(x2.cascrq)-v(x2.rectq))
let vce[11] = vecmax(v(x1.cascrr)-v(x1.rectr))
let vcemax = vecmax(vce)
let low = vector(6)
let low[0] = vecmin(v(x1.colpi)-v(x1.emi1))
let low[1] = vecmin(v(x1.cascri)-v(x1.recti))
let low[2] = vecmin(v(x1.cascrr)-v(x1.rectr))
let low[3] = vecmin(v(x2.colpi)-v(x2.emi1))
let low[4] = vecmin(v(x2.cascri)-v(x2.recti))
let low[5] = vecmin(v(x2.cascrq)-v(x2.rectq))
let vcemin = vecmin(low)
echo "vce_max_v = $&vcemax"
echo "vce_min_v = $&vcemin"
.endc
.end
