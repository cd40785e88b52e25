* offset_cmp: comparator trip points on a slow ramp of avg past a fixed tap, code 4
.param code=4
.include cells/levelup.spice
.include cells/comparator.spice
.include benches/fixture.inc
.include benches/code.inc

Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}

* code pins up to vdd through the macro's own level shifters
Xlc0 code0 c0 c0b vddl vdd 0 levelup
Xlc1 code1 c1 c1b vddl vdd 0 levelup
Xlc2 code2 c2 c2b vddl vdd 0 levelup

* tail bias from the tree, and the tap behind the string's own impedance
Ibias vdd ib 10u
Vtap tapsrc 0 1.6775
Rtap tapsrc tap 30k
Ctap tap 0 2p

* avg ramps 20 mV past the tap and back, 10 mV/us, behind the averager's 50 kohm
Vavg avgsrc 0 pwl(0 1.6575 0.5u 1.6575 4.5u 1.6975 8.5u 1.6575)
Ravg avgsrc avg 50k
Cavg avg 0 0.3p

Xcmp avg tap out c0 c0b c1 c1b c2 c2b vdd vdd 0 ib vdd 0 comparator
Cout out 0 10f

.option num_threads=1 method=gear reltol=1e-4
.control
save v(avg) v(out) v(tap)
tran 5n 8.5u 0 5n
meas tran vup find v(avg) when v(out)=1.65 rise=1
meas tran vdown find v(avg) when v(out)=1.65 fall=1
let offset_mv = ((vup + vdown)/2 - 1.6775)*1e3
let hysteresis_mv = (vup - vdown)*1e3
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
