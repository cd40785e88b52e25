* burst: 1 us quiet, 2 us of 100 mV peak at 50 MHz, 2 us quiet
.param code=4
.include benches/macro.inc
.include benches/code.inc
Ven enlevel 0 1
Vamp amp 0 PWL(0 0 1u 0 1.001u 0.1 3u 0.1 3.001u 0)
Xin amp inp inn input_drive fin=50e6

* stop marker: high once the flag has fallen after the burst
Bdone done 0 V = time > 3.05u && v(flag) < 0.3 ? 1 : 0

.option num_threads=1 method=gear reltol=1e-4
.control
save v(amp) v(flag) v(vddl) v(done) v(xdut.avg) v(xdut.tap) v(vref)
stop when v(done) > 0.5
tran 0.2n 5u 0 0.2n
set wr_singlescale
set wr_vecnames
let amp = v(amp)
let flag = v(flag)
let vddl = v(vddl)
let avg = v(xdut.avg) - v(vref)
let tap = v(xdut.tap) - v(vref)
wrdata burst.dat amp flag vddl avg tap
.endc
.end
