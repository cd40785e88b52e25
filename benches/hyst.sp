* hyst: ramp of one nominal a microsecond up to the assert and down at the same rate, stopped after the deassert
.param code=4
.param rate=1 lead=0.2u top=1.5
.param ttop={lead + (top - 0.75)*1u/rate}
.csparam tstop={ttop + 0.3u + 0.5*top*1u/rate}
.include benches/macro.inc
.include benches/start.inc
.include benches/code.inc
Ven enlevel 0 1

* turn: microseconds of rising ramp, frozen once the flag has asserted
Bturn 0 turn I = v(seen) > 0.5 ? 0 : 1u
Cturn turn 0 1p
Rturn turn 0 1g
.ic v(turn)=0

* The macro starts awake (en is high at the operating point), as in the thresh bench.
Bamp amp 0 V = {anom}*max(0, min({top}, {0.75 - rate*lead/1u} + {rate}*(2*v(turn) - time*1e6)))
Xin amp inp inn input_drive fin=50e6

* nominal amplitude as a constant column for the measurement
Vnom pnom 0 {anom}

* stop marker: seen latches within 5 ns of the assert; done is high once the flag has fallen
* again, or 0.3 us after the top with no assert
Bseen 0 seen I = v(flag) > 0.9 ? 100u : 0
Cseen seen 0 1p
Rseen seen 0 1g
Bdone done 0 V = (v(seen) > 0.5 && v(flag) < 0.3) || (v(seen) < 0.5 && time > {ttop + 0.3u}) ? 1 : 0

* 1 Tohm from every node to ground, as in the other ramp benches; Sparse 1.3 rather than KLU,
* with which one sample found no operating point (ss_cold, code 7, 2026-12-26); 1000 operating
* point iterations, as the 100 of ngspice's default ran out at ss_cold, code 7 with the conveyor's
* 2.43 kohm Miller resistor and every stepping method then failed
.option num_threads=1 method=gear reltol=1e-4 rshunt=1e12 itl1=1000

* The reference fixture's amplifier starts near its level. At ss_cold, code 7 every stepping
* method failed once more with the limiter at 15.3 um, and the transient op that followed left
* it at -349 V with the macro unbiased (2026-12-27).
.nodeset v(xiref.g)={vdd - 1.1}
.control
save v(amp) v(flag) v(vddl) v(done) v(xdut.avg) v(xdut.x) v(vref) v(pnom)
stop when v(done) > 0.5
tran 0.2n $&tstop 0 0.33n
set wr_singlescale
set wr_vecnames
let amp = v(amp)
let flag = v(flag)
let vddl = v(vddl)
let avg = v(xdut.avg) - v(vref)
let x = v(xdut.x) - v(vref)
let nominal = v(pnom)
wrdata hyst.dat amp flag vddl avg x nominal
.endc
.end
