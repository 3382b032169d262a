I/Q phase error from a load difference at the pins

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* BIAS REFERENCE
* The PTAT reference is V/R through a kit rppd, so it follows the resistor corner.
Bptat pset 0 V=0.104*(temper+273.15)/300.15  ; 2 uA at 27 C
Xrp pset psense 0 rppd w=1u l=200u
Vpsense psense 0 0
Fp pdiode 0 Vpsense 1
Xmpd pdiode pdiode vbench vbench sg13_hv_pmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xmp1 ib pdiode vbench vbench sg13_hv_pmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u  ; ibo1
Xmp2 ib pdiode vbench vbench sg13_hv_pmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u  ; ibo2

* RING LEVEL
Xd1 vbench vbench dtop 0 npn13G2 Nx=1
Xrl dtop ring 0 rppd w=1u l=288u  ; 75 kohm, 0.45 V at 6 uA
Iring ring 0 6u

* SOURCES
* I and Q see the same ring node pair, each through its own 24 kohm, so only the loads differ.
Vsp sp ring dc 0 ac 0.5
Vsn sn ring dc 0 ac 0.5 180
Xrs1 sp inp_i 0 rppd w=1u l=92.3u
Xrs2 sn inn_i 0 rppd w=1u l=92.3u
Xrs3 sp inp_q 0 rppd w=1u l=92.3u
Xrs4 sn inn_q 0 rppd w=1u l=92.3u

* BUFFERS
X1 vdd 0 inp_i inn_i inp_q inn_q ib outp_i outn_i outp_q outn_q tq_buf

* LOADS
* The ammeters give each load's own capacitance at the corner.
Vmip outp_i loadp_i 0
Vmin outn_i loadn_i 0
Vmqp outp_q loadp_q 0
Vmqn outn_q loadn_q 0
Xc1 loadp_i 0 cap_cmim w=36.5u l=36.5u  ; 2 pF
Xc2 loadn_i 0 cap_cmim w=36.5u l=36.5u
Xc3 loadp_q 0 cap_cmim w=36.5u l=36.5u
Xc4 loadn_q 0 cap_cmim w=36.5u l=36.5u
Xc5 loadp_q 0 cap_cmim w=5u l=5u  ; step of about 2 %
Xc6 loadn_q 0 cap_cmim w=5u l=5u

.control
ac lin 1 1meg 1meg
let w0 = 2*pi*1e6

* LOAD STEP
let c_i = imag(i(vmip)/v(outp_i) + i(vmin)/v(outn_i))/(2*w0)
let c_q = imag(i(vmqp)/v(outp_q) + i(vmqn)/v(outn_q))/(2*w0)
let step = 100*(c_q - c_i)/c_i
let load = 1e12*c_i

* PHASE
* Positive when the Q pins lag the I pins, as a positive I/Q phase error.
let ratio = (v(outp_i)-v(outn_i))/(v(outp_q)-v(outn_q))
let skew = 180/pi*atan(imag(ratio)/real(ratio))
let lag = 180/pi*atan(imag((v(inp_i)-v(inn_i))/(v(outp_i)-v(outn_i)))/real((v(inp_i)-v(inn_i))/(v(outp_i)-v(outn_i))))
let per_pct = skew/step

* CHECKS
* No figure unless both pin pairs follow their inputs, in the same sense, and the step is a real one.
let gain_i = mag((v(outp_i)-v(outn_i))/(v(inp_i)-v(inn_i)))
let gain_q = mag((v(outp_q)-v(outn_q))/(v(inp_q)-v(inn_q)))
let bad = (gain_i lt 0.5) + (gain_i gt 1.5) + (gain_q lt 0.5) + (gain_q gt 1.5) + (abs(step) lt 0.5)
let bad = bad + (real(ratio) le 0)
echo "load_pf = $&load"
echo "load_step_pct = $&step"
echo "lag_deg = $&lag"
if bad gt 0
  echo "error: pin gains $&gain_i and $&gain_q, load step $&step %"
else
  echo "load_skew_deg_per_pct = $&per_pct"
end
.endc
.end
