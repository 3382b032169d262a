* closed-loop fixture shared by the ring benches
* The deck supplies vdd through Rsup from Vsup and en through Ren, and sets .param code.
.include $ROOT/benches/ring_pins.sp

* OSCILLATOR
Xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 ip in qp qn tq_top
