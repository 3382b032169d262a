* trim inputs and output loads of the ring fixtures

* The deck sets .param code.
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param bit4={floor(code/16)}

* TRIM INPUTS
Vt0 t0src 0 {vdd*bit0}
Rt0 t0src trim0 1k
Vt1 t1src 0 {vdd*bit1}
Rt1 t1src trim1 1k
Vt2 t2src 0 {vdd*bit2}
Rt2 t2src trim2 1k
Vt3 t3src 0 {vdd*bit3}
Rt3 t3src trim3 1k
Vt4 t4src 0 {vdd*bit4}
Rt4 t4src trim4 1k

* OUTPUT LOADS
Xlip ip 0 cap_cmim w=36.5u l=36.5u  ; 2 pF
Xlin in 0 cap_cmim w=36.5u l=36.5u
Xlqp qp 0 cap_cmim w=36.5u l=36.5u
Xlqn qn 0 cap_cmim w=36.5u l=36.5u
