.subckt tq_wagc vdd vss ip in qp qn izr ib it en ig1 ig2 c0 c1 c2 c3

* PTAT BIAS
Xmb ib ib vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xmb1 pbias ib vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xmpb pbias pbias vdd vdd sg13_hv_pmos w=8u l=8u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u  ; long, so the ig copies keep their ratio over corners
Xmti taili ib vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u  ; 2 uA PTAT, r_e tracks rppd
Xmtq tailq ib vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u

* RECTIFIER BIAS
* The rectifier followers take their base from this stack, one V_BE and one V_GS above ground,
* so each rectifier idles near the stack current. A larger standby adds to the detector and not
* to the replica: at 0.2 uA the balance spread from 94 to 107 mVpp over corners.
Xmpst vcg pbias vdd vdd sg13_hv_pmos w=1u l=40u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u  ; about 0.05 uA standby
Xmst2 vcg vcg vbase vss sg13_hv_nmos w=2u l=4u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u  ; cascode gate
Xqst vbase vbase stack vss npn13G2 Nx=1 selft=0
Xmst1 stack stack vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u  ; matches the rectifier diodes' V_GS

* TRANSCONDUCTOR I
* The collectors face PMOS diodes a V_GS below vdd, so V_CE stays near 0.7 V without a cascode.
* Each side is eight unit npn13G2, because the kit draws area error per instance whatever Nx is.
Xqti1a colpi ip emi1 vss npn13G2 Nx=1 selft=0  ; 3.7 mV / sqrt(8) of V_BE offset, 26 nA at recti
Xqti1b colpi ip emi1 vss npn13G2 Nx=1 selft=0
Xqti1c colpi ip emi1 vss npn13G2 Nx=1 selft=0
Xqti1d colpi ip emi1 vss npn13G2 Nx=1 selft=0
Xqti1e colpi ip emi1 vss npn13G2 Nx=1 selft=0
Xqti1f colpi ip emi1 vss npn13G2 Nx=1 selft=0
Xqti1g colpi ip emi1 vss npn13G2 Nx=1 selft=0
Xqti1h colpi ip emi1 vss npn13G2 Nx=1 selft=0
Xqti2a colni in emi2 vss npn13G2 Nx=1 selft=0
Xqti2b colni in emi2 vss npn13G2 Nx=1 selft=0
Xqti2c colni in emi2 vss npn13G2 Nx=1 selft=0
Xqti2d colni in emi2 vss npn13G2 Nx=1 selft=0
Xqti2e colni in emi2 vss npn13G2 Nx=1 selft=0
Xqti2f colni in emi2 vss npn13G2 Nx=1 selft=0
Xqti2g colni in emi2 vss npn13G2 Nx=1 selft=0
Xqti2h colni in emi2 vss npn13G2 Nx=1 selft=0
Xrdi1 emi1 taili vss rppd w=1u l=92u  ; 24 kohm, 1 uA peak at 50 mV
Xrdi2 emi2 taili vss rppd w=1u l=92u
Xmpi1 colpi colpi vdd vdd sg13_hv_pmos w=5u l=5u ng=1 as=1.9p ad=1.9p ps=10.76u pd=10.76u  ; 25 um2, 0.8 % sigma; W/L 1 keeps the V_CE that the arrays took at 105 C
Xmpi2 colni colni vdd vdd sg13_hv_pmos w=5u l=5u ng=1 as=1.9p ad=1.9p ps=10.76u pd=10.76u
Xmpi3 recti colpi vdd vdd sg13_hv_pmos w=5u l=5u ng=1 as=1.9p ad=1.9p ps=10.76u pd=10.76u
Xmpi4 foldi colni vdd vdd sg13_hv_pmos w=5u l=5u ng=1 as=1.9p ad=1.9p ps=10.76u pd=10.76u
Xmni1 foldi foldi vss vss sg13_hv_nmos w=4u l=8u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u  ; 32 um2, 1.4 % sigma at gm/Id 8, pole near 6 MHz
Xmni2 recti foldi vss vss sg13_hv_nmos w=4u l=8u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u

* RECTIFIER I
* A positive input leaves through the diode and its mirror, a negative one through the follower.
Xmni3 recti recti vss vss sg13_hv_nmos w=4u l=8u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xmni4 detect recti vss vss sg13_hv_nmos w=4u l=8u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xqri cascri vbase recti vss npn13G2 Nx=1 selft=0
Xmci detect vcg cascri vss sg13_hv_nmos w=16u l=1u ng=2 as=6.08p ad=6.08p ps=32.76u pd=32.76u

* TRANSCONDUCTOR Q
Xqtq1a colpq qp emq1 vss npn13G2 Nx=1 selft=0
Xqtq1b colpq qp emq1 vss npn13G2 Nx=1 selft=0
Xqtq1c colpq qp emq1 vss npn13G2 Nx=1 selft=0
Xqtq1d colpq qp emq1 vss npn13G2 Nx=1 selft=0
Xqtq1e colpq qp emq1 vss npn13G2 Nx=1 selft=0
Xqtq1f colpq qp emq1 vss npn13G2 Nx=1 selft=0
Xqtq1g colpq qp emq1 vss npn13G2 Nx=1 selft=0
Xqtq1h colpq qp emq1 vss npn13G2 Nx=1 selft=0
Xqtq2a colnq qn emq2 vss npn13G2 Nx=1 selft=0
Xqtq2b colnq qn emq2 vss npn13G2 Nx=1 selft=0
Xqtq2c colnq qn emq2 vss npn13G2 Nx=1 selft=0
Xqtq2d colnq qn emq2 vss npn13G2 Nx=1 selft=0
Xqtq2e colnq qn emq2 vss npn13G2 Nx=1 selft=0
Xqtq2f colnq qn emq2 vss npn13G2 Nx=1 selft=0
Xqtq2g colnq qn emq2 vss npn13G2 Nx=1 selft=0
Xqtq2h colnq qn emq2 vss npn13G2 Nx=1 selft=0
Xrdq1 emq1 tailq vss rppd w=1u l=92u
Xrdq2 emq2 tailq vss rppd w=1u l=92u
Xmpq1 colpq colpq vdd vdd sg13_hv_pmos w=5u l=5u ng=1 as=1.9p ad=1.9p ps=10.76u pd=10.76u
Xmpq2 colnq colnq vdd vdd sg13_hv_pmos w=5u l=5u ng=1 as=1.9p ad=1.9p ps=10.76u pd=10.76u
Xmpq3 rectq colpq vdd vdd sg13_hv_pmos w=5u l=5u ng=1 as=1.9p ad=1.9p ps=10.76u pd=10.76u
Xmpq4 foldq colnq vdd vdd sg13_hv_pmos w=5u l=5u ng=1 as=1.9p ad=1.9p ps=10.76u pd=10.76u
Xmnq1 foldq foldq vss vss sg13_hv_nmos w=4u l=8u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xmnq2 rectq foldq vss vss sg13_hv_nmos w=4u l=8u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u

* RECTIFIER Q
Xmnq3 rectq rectq vss vss sg13_hv_nmos w=4u l=8u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xmnq4 detect rectq vss vss sg13_hv_nmos w=4u l=8u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xqrq cascrq vbase rectq vss npn13G2 Nx=1 selft=0
Xmcq detect vcg cascrq vss sg13_hv_nmos w=16u l=1u ng=2 as=6.08p ad=6.08p ps=32.76u pd=32.76u

* REPLICA
* The ZTAT reference enters an identical rectifier as a DC input. Its share of izr sets the amplitude.
Xmz izr izr vss vss sg13_hv_nmos w=12u l=12u ng=1 as=4.56p ad=4.56p ps=24.76u pd=24.76u
Xmz1 rectr izr vss vss sg13_hv_nmos w=7.36u l=12u ng=1 as=2.80p ad=2.80p ps=15.48u pd=15.48u  ; 1.23 uA, balances at 100 mVpp
Xmnr3 rectr rectr vss vss sg13_hv_nmos w=4u l=8u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xmnr4 replica rectr vss vss sg13_hv_nmos w=4u l=8u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xqrr cascrr vbase rectr vss npn13G2 Nx=1 selft=0
Xmcr replica vcg cascrr vss sg13_hv_nmos w=16u l=1u ng=2 as=6.08p ad=6.08p ps=32.76u pd=32.76u

* COMPARISON LEVELS
* Both sums are folded onto NMOS diodes, so the OTA input pair can be PMOS and its output reaches the low clamp.
Xmpd detect detect vdd vdd sg13_hv_pmos w=8u l=16u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u
Xmpd1 sensed detect vdd vdd sg13_hv_pmos w=8u l=16u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u
Xmnd sensed sensed vss vss sg13_hv_nmos w=6u l=24u ng=1 as=2.28p ad=2.28p ps=12.76u pd=12.76u
Xmpr replica replica vdd vdd sg13_hv_pmos w=8u l=16u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u
Xmpr1 senser replica vdd vdd sg13_hv_pmos w=8u l=16u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u
Xmnr senser senser vss vss sg13_hv_nmos w=6u l=24u ng=1 as=2.28p ad=2.28p ps=12.76u pd=12.76u

* OTA
* The tail comes in at it from the coarse mirror (0.25 uA a step of n), and each input
* device is four binary groups of 1.5 um, each switched at its source, so W and the tail
* both scale with n and gm Rz stays constant at a constant overdrive.
Xmo1_0 omirror sensed os1_0 os1_0 sg13_hv_pmos w=1.5u l=14u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
Xso1_0 os1_0 cb0 it vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xmo1_1 omirror sensed os1_1 os1_1 sg13_hv_pmos w=3u l=14u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
Xso1_1 os1_1 cb1 it vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xmo1_2 omirror sensed os1_2 os1_2 sg13_hv_pmos w=6u l=14u ng=1 as=2.28p ad=2.28p ps=12.76u pd=12.76u
Xso1_2 os1_2 cb2 it vdd sg13_hv_pmos w=8u l=0.5u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u
Xmo1_3 omirror sensed os1_3 os1_3 sg13_hv_pmos w=12u l=14u ng=1 as=4.56p ad=4.56p ps=24.76u pd=24.76u  ; 12 um at n = 8, W/L 0.86 sets the crossover near 125 kHz
Xso1_3 os1_3 cb3 it vdd sg13_hv_pmos w=16u l=0.5u ng=1 as=6.08p ad=6.08p ps=32.76u pd=32.76u
Xmo2_0 filter senser os2_0 os2_0 sg13_hv_pmos w=1.5u l=14u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
Xso2_0 os2_0 cb0 it vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xmo2_1 filter senser os2_1 os2_1 sg13_hv_pmos w=3u l=14u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
Xso2_1 os2_1 cb1 it vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xmo2_2 filter senser os2_2 os2_2 sg13_hv_pmos w=6u l=14u ng=1 as=2.28p ad=2.28p ps=12.76u pd=12.76u
Xso2_2 os2_2 cb2 it vdd sg13_hv_pmos w=8u l=0.5u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u
Xmo2_3 filter senser os2_3 os2_3 sg13_hv_pmos w=12u l=14u ng=1 as=4.56p ad=4.56p ps=24.76u pd=24.76u
Xso2_3 os2_3 cb3 it vdd sg13_hv_pmos w=16u l=0.5u ng=1 as=6.08p ad=6.08p ps=32.76u pd=32.76u
Xmo3 omirror omirror vss vss sg13_hv_nmos w=4u l=8u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xmo4 filter omirror vss vss sg13_hv_nmos w=4u l=8u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u

* CODE INVERTERS
Xi0p cb0 c0 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xi0n cb0 c0 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xb0p cbuf0 cb0 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xb0n cbuf0 cb0 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xi1p cb1 c1 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xi1n cb1 c1 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xb1p cbuf1 cb1 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xb1n cbuf1 cb1 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xi2p cb2 c2 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xi2n cb2 c2 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xb2p cbuf2 cb2 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xb2n cbuf2 cb2 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xi3p cb3 c3 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xi3n cb3 c3 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xb3p cbuf3 cb3 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xb3n cbuf3 cb3 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u

* LOOP FILTER
* The detector sum carries a ripple at f as well as at 4f, because the rectifier's diode half-wave
* lags its follower half-wave at 1 MHz. The gain pairs turn the ripple at f into second harmonic,
* so the OTA's gm and Cp trade the crossover against the ripple that reaches ig1 and ig2.
* The zero's resistor is 8 R/n, R = 220 kohm: branch g is 2^(3-g) units of R in series,
* switched at its zero end by c_g, so the zero and the Cp pole follow f.
Xrz0_0 filter rz0_1 vss rppd w=0.5u l=428u
Xrz0_1 rz0_1 rz0_2 vss rppd w=0.5u l=428u
Xrz0_2 rz0_2 rz0_3 vss rppd w=0.5u l=428u
Xrz0_3 rz0_3 rz0_4 vss rppd w=0.5u l=428u
Xrz0_4 rz0_4 rz0_5 vss rppd w=0.5u l=428u
Xrz0_5 rz0_5 rz0_6 vss rppd w=0.5u l=428u
Xrz0_6 rz0_6 rz0_7 vss rppd w=0.5u l=428u
Xrz0_7 rz0_7 rzs0 vss rppd w=0.5u l=428u
Xsz0 rzs0 cbuf0 zero vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xrz1_0 filter rz1_1 vss rppd w=0.5u l=428u
Xrz1_1 rz1_1 rz1_2 vss rppd w=0.5u l=428u
Xrz1_2 rz1_2 rz1_3 vss rppd w=0.5u l=428u
Xrz1_3 rz1_3 rzs1 vss rppd w=0.5u l=428u
Xsz1 rzs1 cbuf1 zero vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xrz2_0 filter rz2_1 vss rppd w=0.5u l=428u
Xrz2_1 rz2_1 rzs2 vss rppd w=0.5u l=428u
Xsz2 rzs2 cbuf2 zero vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xrz3_0 filter rzs3 vss rppd w=0.5u l=428u  ; 220 kohm a unit
Xsz3 rzs3 cbuf3 zero vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u  ; near 1 kohm on, against 220 kohm
Xcz zero vss cap_cmim w=146u l=146u  ; 32 pF, zero near 23 kHz n/8 below the crossover
Xcp filter vss cap_cmim w=31.6u l=31.6u  ; 1.5 pF, pole near 0.4 MHz against the ripple at f and 4f

* CLAMPS AND RESET
* Both clamps take their gate from the steering reference, so they stay near the ends of the
* steering range over corners. en low pulls the filter node to ground, which is full I_G.
Xmsr steer pbias vdd vdd sg13_hv_pmos w=2u l=8u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u  ; 0.5 uA
Xmsd steer steer vss vss sg13_hv_nmos w=2u l=8u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u  ; 0.79 V at 27 C
Xmcl vdd steer filter vss sg13_hv_nmos w=10u l=1u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u  ; low clamp
Xmch vss steer filter filter sg13_hv_pmos w=10u l=1u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u  ; high clamp
Xmi1 enbar en vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xmi2 enbar en vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xmrs filter enbar vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

* STEERING
* ig1 and ig2 are sourced into the gain stages' NMOS diodes, 2 uA fixed plus 2.6 uA steered (PTAT, at 27 C).
* The ports must stay below 1.0 V for full I_G. A low filter node gives full I_G.
Xmf1 ig1 pbias vdd vdd sg13_hv_pmos w=15.36u l=16u ng=1 as=5.84p ad=5.84p ps=31.48u pd=31.48u  ; 2 uA fixed, 246 um2 for the I/Q gain match
Xmf2 ig2 pbias vdd vdd sg13_hv_pmos w=15.36u l=16u ng=1 as=5.84p ad=5.84p ps=31.48u pd=31.48u
Xmv1 stail1 pbias vdd vdd sg13_hv_pmos w=20u l=16u ng=1 as=7.6p ad=7.6p ps=40.76u pd=40.76u  ; 2.6 uA steered, so that every mismatch sample of the ring still starts
Xmv2 stail2 pbias vdd vdd sg13_hv_pmos w=20u l=16u ng=1 as=7.6p ad=7.6p ps=40.76u pd=40.76u
Xms1a ig1 filter stail1 stail1 sg13_hv_pmos w=6u l=6u ng=1 as=2.28p ad=2.28p ps=12.76u pd=12.76u  ; fully steered 0.5 V either side of the reference
Xms1b vss steer stail1 stail1 sg13_hv_pmos w=6u l=6u ng=1 as=2.28p ad=2.28p ps=12.76u pd=12.76u
Xms2a ig2 filter stail2 stail2 sg13_hv_pmos w=6u l=6u ng=1 as=2.28p ad=2.28p ps=12.76u pd=12.76u
Xms2b vss steer stail2 stail2 sg13_hv_pmos w=6u l=6u ng=1 as=2.28p ad=2.28p ps=12.76u pd=12.76u

* WIRE LOADS (ESTIMATED)
Xw1 detect vss cparasitic c=20f
Xw2 replica vss cparasitic c=20f
Xw3 vbase vss cparasitic c=10f
.ends tq_wagc
