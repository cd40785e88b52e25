* thresh: assert amplitude on a ramp of two nominal a microsecond through 0.75 of nominal at 0.2 us, stopped after the assert
* Two nominal a microsecond rather than one takes a quarter off the 120 sampled runs; over them
* the figure moved by -0.34 to +0.48 mV, inside the 0.6 mV that the ramp correction holds.
.param code=4
.param rate=2 lead=0.2u top=1.5
.param ttop={lead + (top - 0.75)*1u/rate}
.csparam tstop={ttop + 0.3u}
.include benches/macro.inc
.include benches/start.inc
.include benches/code.inc
Ven enlevel 0 1

* en is already high at the operating point, so the macro starts awake with avg at its level at
* rest, and the lead gives avg about three time constants to catch up before the window opens
Vamp amp 0 PWL(0 {anom*(0.75 - rate*lead/1u)} {ttop} {anom*top} {ttop + 0.3u} {anom*top})
Xin amp inp inn input_drive fin=50e6

* nominal amplitude as a constant column for the measurement
Vnom pnom 0 {anom}

.include benches/solver.inc
.control
save v(amp) v(flag) v(vddl) v(xdut.avg) v(xdut.x) v(vref) v(pnom)
stop when v(flag) > 0.9
tran 0.2n $&tstop 0 0.33n
set wr_singlescale
set wr_vecnames
let amp = v(amp)
let flag = v(flag)
let vddl = v(vddl)
let avg = v(xdut.avg) - v(vref)
let x = v(xdut.x) - v(vref)
let nominal = v(pnom)
wrdata thresh.dat amp flag vddl avg x nominal
.endc
.end
