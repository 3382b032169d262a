* offsets planted at one node of each ring node pair, for plant_op and startup_offset
* Sized on make mc's offset_op run (50 samples at tt, ring without servos): 3 sigma of
* a - b is 77.1 mV and of m - n 67.1 mV; these lengths plant 77.9 and 68.1 mV (plant_op).
* The pairs couple, so both were solved together from plant_op runs at four pairs of
* lengths (a fifth, 658 and 2736 um, missed its operating point). At 683 and 3480 um
* a - b read 125 mV: the ring without servos is steep near these lengths.
.param plant_a_um=687
.param plant_m_um=3517
Xplant_a xdut.a 0 0 rppd w=0.5u l={plant_a_um*1u}
Xplant_m xdut.m 0 0 rppd w=0.5u l={plant_m_um*1u}
