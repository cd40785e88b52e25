* dc: rectifier transfer against |vd| over -200 to +200 mV
* A slow ramp rather than a .dc sweep: the comparator's hysteresis latch flips inside the
* range, which a DC sweep cannot step through. At 50 mV/us the conveyor loop lags the ramp
* by well under 0.1 mV; the first microsecond settles the macro and is not measured.
.param code=4
.include benches/macro.inc
.include benches/code.inc
Ven enlevel 0 1

* differential input at 1.65 V, 50 ohm a side
Vd vd 0 pwl(0 -0.2 1u -0.2 9u 0.2)
Bp sp 0 V = 1.65 + v(vd)/2
Bn sn 0 V = 1.65 - v(vd)/2
Rp sp inp 50
Rn sn inn 50

* start of the measured ramp as a constant column
Vts pts 0 1u

.option num_threads=1 method=gear reltol=1e-4
.control
save v(vd) v(xdut.x) v(vref) v(pts)
tran 10n 9u 0 10n
set wr_singlescale
set wr_vecnames
let x = v(xdut.x)
let vref = v(vref)
let vd = v(vd)
let tstart = v(pts)
wrdata dc.dat vd x vref tstart
.endc
.end
