* three parallel units of one set, two of another (one with m=2), a single unit, a unit of another size, a wire
.subckt cell vdd vss base coll emit
Xq1a base base vss vss npn13G2 Nx=1 selft=0
Xw1 base vss cparasitic c=20f
Xq1b base base vss vss npn13G2 Nx=1 selft=0
Xq2a coll base emit vss npn13G2 Nx=1 selft=0 m=2
Xq1c base base vss vss npn13G2 Nx=1 selft=0  ; last unit of Q1
Xq2b coll base emit vss npn13G2 Nx=1 selft=0
Xq3 coll coll vss vss npn13G2 Nx=1 selft=0
Xq4 base base vss vss npn13G2 Nx=2 selft=0
Xm1 coll vdd vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
.ends cell
