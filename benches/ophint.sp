* ophint: operating point of the ring at code 16, for the start values of the ring benches
.include $ROOT/spice/tq_top.spice
.include $ROOT/benches/ring_fixture.sp
.param code=16

Vsup vsrc 0 {vdd}
Rsup vsrc vdd 1
Ven ensrc 0 {vdd}
Ren ensrc en 1k

.control
set filetype=binary
op
write op.raw
let idd0 = -i(vsup)*1e6
echo "idd_start_ua = $&idd0"
.endc
.end
