* wide_agc: second ring settled, supply stepped up and down in 1 us, envelope response
.include $ROOT/spice/tq_wtop.spice
.include $ROOT/benches/wide_fixture.sp
.include $ROOT/benches/gen/op_hints.inc
.param code=16
.param n=8
.param t_step={100*period}

* SUPPLY STEPS
* As in benches/agc.sp: up=1 steps from 3.0 V to the corner's supply, up=0 from 3.6 V
* down to it, and a corner at a range end takes 0.3 V inside the range in its empty
* direction. The edge stays 1 us at every n.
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

Ikick xdut.a xdut.b dc 0 pwl(0 0 {0.1*period} 1u {period} 1u {1.1*period} 0)

.save v(ip) v(in) v(qp) v(qn)

* RUN LENGTHS
* 200 periods with the last 140 saved.
.csparam t_max={t_max}
.csparam t_stop={200*period}
.csparam t_start={60*period}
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
tran $&t_max $&t_stop $&t_start $&t_max
rusage accept
write agc_up.raw
alterparam up=0
reset
tran $&t_max $&t_stop $&t_start $&t_max
rusage accept
write agc_down.raw
.endc
.end
