* offsets planted at one node of each ring node pair, for plant_op and startup_offset
.param plant_a_um=780
.param plant_m_um=2736
Xplant_a xdut.a 0 0 rppd w=0.5u l={plant_a_um*1u}
Xplant_m xdut.m 0 0 rppd w=0.5u l={plant_m_um*1u}
