* idd: supply current while running with 100 mV peak at 50 MHz, code 4
.param code=4
.include benches/macro.inc
.include benches/start.inc
.include benches/code.inc
Ven enlevel 0 1
Vamp amp 0 0.1
Xin amp inp inn input_drive fin=50e6

.include benches/solver.inc
.control
save i(vdd) i(vddl)
tran 0.2n 1.5u 0 0.2n
let supply = -(i(vdd) + i(vddl))
meas tran active avg supply from=1u to=1.5u
let active_ma = active*1e3
echo "active_ma = $&active_ma"
.endc
.end
