* offset_rect: each conveyor's offset while it holds x, and their mean, which the averager sees
.include benches/core.inc

Vdd vdd 0 {vdd}
Vsup vsup 0 {vdd}
Vd vd 0 0
Xcore vd x x x vdd vsup loaded_core

* conveyor A holds x at vd = +50 mV, conveyor B at -50 mV
.option num_threads=1 method=gear reltol=1e-4
.control
save v(x)
dc Vd -0.05 0.05 0.1
meas dc xa find v(x) at=0.05
meas dc xb find v(x) at=-0.05
let offset_a_mv = (xa - 1.65 - 0.05)*1e3
let offset_b_mv = (xb - 1.65 - 0.05)*1e3
let offset_mean_mv = (offset_a_mv + offset_b_mv)/2
echo "offset_a_mv = $&offset_a_mv"
echo "offset_b_mv = $&offset_b_mv"
echo "offset_mean_mv = $&offset_mean_mv"
.endc
.end
