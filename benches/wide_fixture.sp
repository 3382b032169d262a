* closed-loop fixture of the second ring
* The deck supplies vdd through Rsup from Vsup and en through Ren, and sets .param code and .param n.
.include $ROOT/benches/ring_pins.sp

* TIME SCALE
* Every time constant of the ring scales with 8/n, so the decks give their times in
* periods of the target n/8 MHz and cap the step at 1 % of the period.
.param period={8u/n}
.param t_max={period/100}

* COARSE INPUTS
.param cbit0={n - 2*floor(n/2)}
.param cbit1={floor(n/2) - 2*floor(n/4)}
.param cbit2={floor(n/4) - 2*floor(n/8)}
.param cbit3={floor(n/8)}
Vc0 c0src 0 {vdd*cbit0}
Rc0 c0src c0 1k
Vc1 c1src 0 {vdd*cbit1}
Rc1 c1src c1 1k
Vc2 c2src 0 {vdd*cbit2}
Rc2 c2src c2 1k
Vc3 c3src 0 {vdd*cbit3}
Rc3 c3src c3 1k

* OSCILLATOR
Xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 c0 c1 c2 c3 ip in qp qn tq_wtop
