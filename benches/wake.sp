* wake: enable with 100 mV at code 4, power down, code 0 and no input, enable again
.include benches/macro.inc
Ven enlevel 0 PWL(0 0 0.2u 0 0.2005u 1 1.5u 1 1.5005u 0 2u 0 2.0005u 1)
Vamp amp 0 PWL(0 0.1 1.6u 0.1 1.601u 0)
Xin amp inp inn input_drive fin=50e6

* code 4 (100) in the first run, 0 in the second; it changes only in power-down
Vb0 cb0 0 0
Vb1 cb1 0 0
Vb2 cb2 0 PWL(0 1 1.7u 1 1.7005u 0)
Xc0 cb0 code0 vddl logic_drive
Xc1 cb1 code1 vddl logic_drive
Xc2 cb2 code2 vddl logic_drive

.include benches/solver.inc
.control
save v(en) v(flag) v(vddl) v(amp) v(vref) v(xdut.avg) v(xdut.tap) v(xdut.ready)
tran 0.2n 5.1u 0 1n
set wr_singlescale
set wr_vecnames
let en = v(en)
let flag = v(flag)
let vddl = v(vddl)
let amp = v(amp)
let avg = v(xdut.avg) - v(vref)
let tap = v(xdut.tap) - v(vref)
let ready = v(xdut.ready)
wrdata wake.dat en flag vddl amp avg tap ready
.endc
.end
