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

* 80 ns to settle, then 120 ns or two periods, whichever is longer
.param tstop={80n + max(120n, 2/fin)}
.tran 50p {tstop} 0 50p

.option num_threads=1 method=gear reltol=1e-4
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
