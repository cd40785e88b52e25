* tap: the string's tap above vref at one code, from an operating point of the bias tree and string
.param code=4
.include cells/bias.spice
.include cells/ladder.spice
.include cells/levelup.spice
.include benches/fixture.inc
.include benches/string.inc
.include benches/code.inc

Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Vsup vsup 0 {vdd}
Vref vref 0 1.65
Xstring tap code0 code1 code2 vref vdd vddl vsup string_slice
Vpc pcode 0 {code}

.option num_threads=1
.control
op
let tap_mv = (v(tap) - v(vref))*1e3
echo "tap_mv = $&tap_mv"
set wr_singlescale
set wr_vecnames
let code = v(pcode)
wrdata tap.dat tap_mv code
.endc
.end
