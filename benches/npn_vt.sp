* npn_vt: n_F V_T of an npn13G2 unit at the low-pass pair's current
.param iunit=1.8u

* TWO DIODE-CONNECTED UNITS AT ONE AND TWO TIMES THE CURRENT
Vdd vdd 0 {vdd}
Iu1 vdd c1 {iunit}
Iu2 vdd c2 {2*iunit}
Xq1 c1 c1 0 0 npn13G2 Nx=1 selft=0
Xq2 c2 c2 0 0 npn13G2 Nx=1 selft=0

.control
op
let nvt_mv = (v(c2) - v(c1)) / ln(2) * 1000
echo "nvt_mv = $&nvt_mv"
.endc
.end
