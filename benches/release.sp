* release: code 0 with no input; avg starts above the tap with the flag set and decays to rest
.param code=0
.include benches/macro.inc
.include benches/start.inc
.include benches/code.inc
Ven enlevel 0 1
Vamp amp 0 0
Xin amp inp inn input_drive fin=50e6

* avg starts 16 mV above vref, above the code-0 tap, as a burst would leave it
.ic v(xdut.avg)=1.666

.include benches/solver.inc
.control
save v(flag) v(vddl) v(xdut.avg) v(vref)
tran 0.2n 450n 0 1n
set wr_singlescale
set wr_vecnames
let flag = v(flag)
let vddl = v(vddl)
let avg = v(xdut.avg) - v(vref)
wrdata release.dat flag vddl avg
.endc
.end
