* burst: 0.3 us quiet, 1 us of 100 mV peak at 50 MHz, quiet until the flag has fallen
.param code=4
.include benches/macro.inc
.include benches/start.inc
.include benches/code.inc
Ven enlevel 0 1
* en is already high at the operating point, so avg starts at its level at rest and the burst
* needs no wake time. One microsecond of burst is about fifteen averager time constants.
Vamp amp 0 PWL(0 0 0.3u 0 0.301u 0.1 1.3u 0.1 1.301u 0)
Xin amp inp inn input_drive fin=50e6

* stop marker: high once the flag has fallen after the burst
Bdone done 0 V = time > 1.35u && v(flag) < 0.3 ? 1 : 0

.include benches/solver.inc
.control
save v(amp) v(flag) v(vddl) v(done) v(xdut.avg) v(xdut.tap) v(vref)
stop when v(done) > 0.5
tran 0.2n 2.3u 0 0.5n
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
