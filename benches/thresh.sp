* thresh: assert amplitude on a rising ramp, 0.7 to 1.3 of nominal over 4 us, stopped after the assert
.param code=4
.include benches/macro.inc
.include benches/code.inc
Ven enlevel 0 1
Vamp amp 0 PWL(0 {0.7*anom} 4u {1.3*anom})
Xin amp inp inn input_drive fin=50e6

.option num_threads=1 method=gear reltol=1e-4
.control
save v(amp) v(flag) v(vddl)
stop when v(flag) > 0.9
tran 0.2n 4.1u 0 0.2n
set wr_singlescale
set wr_vecnames
let amp = v(amp)
let flag = v(flag)
let vddl = v(vddl)
wrdata thresh.dat amp flag vddl
.endc
.end
