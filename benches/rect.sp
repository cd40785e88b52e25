* rect: mean rectified output for a sine of peak apk at fin
.param code=4 fin=50e6 apk=0.1
.include benches/macro.inc
.include benches/start.inc
.include benches/code.inc
Ven enlevel 0 1
Vamp amp 0 {apk}
Xin amp inp inn input_drive fin={fin}

* parameters as constant columns for the measurement
Vpf pfin 0 {fin}

* 80 ns to settle, then 120 ns or two periods, whichever is longer. A 100 ps step moved the
* mean by at most 0.0002 and the peak by 0.0008 against 50 ps (ff_hot at 100 mV and tt at 20 mV,
* extracted core, 2026-12-26) in about two thirds of the time.
.param tstop={80n + max(120n, 2/fin)}
.tran 100p {tstop} 0 100p

.include benches/solver.inc
.control
save v(inp) v(inn) v(xdut.x) v(vref) v(pfin) v(amp)
run
set wr_singlescale
set wr_vecnames
let vd = v(inp) - v(inn)
let x = v(xdut.x)
let vref = v(vref)
let fin = v(pfin)
let amplitude = v(amp)
wrdata rect.dat vd x vref fin amplitude
.endc
.end
