.subckt leaf vdd vss in out
Xq1 out in tail vss npn13G2 Nx=1  ; a comment beside the device
Xq2 vdd
+ out mid vss npn13G2
Xr1 mid vss vss rppd w=1u l=2u
.ends leaf
.subckt top vdd vss a y
X1 vdd vss a n1 leaf
X2 vdd vss n1 y leaf
.ends top
