* agc: settled ring, supply stepped up and down in 1 us, envelope response
.include $ROOT/spice/tq_top.spice
.include $ROOT/benches/ring_fixture.sp
.include $ROOT/benches/gen/op_hints.inc
.param code=16
.param t_step=100u

* SUPPLY STEPS
* up=1 steps from 3.0 V to the corner's supply, up=0 from 3.6 V down to it. At a
* corner on a range end one of those steps is empty, so that direction takes a
* 0.3 V step inside the range instead (3.0 to 3.3 V at 3.0 V, 3.6 to 3.3 V at 3.6 V).
.param up=1
.param v_low=3.0
.param v_high=3.6
.param up_from={v_low}
.param up_to={vdd > v_low + 1m ? vdd : v_low + 0.3}
.param down_from={v_high}
.param down_to={vdd < v_high - 1m ? vdd : v_high - 0.3}
.param v_from={up > 0.5 ? up_from : down_from}
.param v_to={up > 0.5 ? up_to : down_to}

Vsup vsrc 0 pwl(0 {v_from} {t_step} {v_from} {t_step+1u} {v_to})
Rsup vsrc vdd 1
Ven ensrc 0 pwl(0 {v_from} {t_step} {v_from} {t_step+1u} {v_to})  ; en follows the supply
Ren ensrc en 1k

Ikick xdut.a xdut.b dc 0 pwl(0 0 0.1u 1u 1u 1u 1.1u 0)

.save v(ip) v(in) v(qp) v(qn)

.csparam t_step={t_step}
.csparam up_from={up_from}
.csparam up_to={up_to}
.csparam down_from={down_from}
.csparam down_to={down_to}

.control
set filetype=binary
let t_step_us = t_step*1e6
echo "t_step_us = $&t_step_us"
echo "up_from_v = $&up_from"
echo "up_to_v = $&up_to"
echo "down_from_v = $&down_from"
echo "down_to_v = $&down_to"
tran 10n 200u 60u 10n
write agc_up.raw
alterparam up=0
reset
tran 10n 200u 60u 10n
write agc_down.raw
.endc
.end
