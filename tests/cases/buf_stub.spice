* Stand-ins for the buffer benches: a tq_buf whose followers are unity sources behind
* a resistor each (ri on I, rq on Q, gq the Q gain), so each pin lags atan(w R C).
* Each collector sits a fixed V_CE (cip .. cqn) above its pin.
.subckt rppd p n b w=1u l=1u
R1 p n {260*l/w}
.ends rppd
.subckt sg13_hv_pmos d g s b w=1u l=1u ng=1 as=0 ad=0 ps=0 pd=0
R1 d s 100k
.ends sg13_hv_pmos
.subckt npn13G2 c b e s Nx=1
R1 c e 100k
.ends npn13G2
.subckt cap_cmim plus minus w=7u l=7u
C1 plus minus {1.5e-3*w*l + 8e-11*(w+l)}
.ends cap_cmim
.subckt tq_buf vdd vss inp_i inn_i inp_q inn_q ib outp_i outn_i outp_q outn_q ri=5k rq=5k gq=1 cip=0.8 cin=0.7 cqp=0.6 cqn=0.5
Rib ib vss 500k
Eip fip vss inp_i vss 1
Ein fin vss inn_i vss 1
Eqp fqp vss inp_q vss {gq}
Eqn fqn vss inn_q vss {gq}
Rip fip outp_i {ri}
Rin fin outn_i {ri}
Rqp fqp outp_q {rq}
Rqn fqn outn_q {rq}
Vcip collp_i outp_i {cip}
Vcin colln_i outn_i {cin}
Vcqp collp_q outp_q {cqp}
Vcqn colln_q outn_q {cqn}
.ends tq_buf
