* steady: assert and deassert amplitudes for a steady input, by a ramp and two staircases an edge
* The ramp reads its edge past the steady trip by the averager's and the comparator's lags, so it
* only places a coarse staircase, 0.5% of its start level every 250 ns from 15% short of the ramp's
* edge. The comparator decides slowly near its trip, so the coarse staircase flips late (more
* than 3% at codes 1 and 2 at tt), and a fine staircase of 0.25% every 1 us from 6% short of
* the coarse flip gives the figures.
* Every staircase holds its first level 0.5 us, so that avg settles there. delete all also
* drops the save list, so each run names its vectors again.
.param code=4
.param thigh=500n tsettle=500n
.include benches/macro.inc
.include benches/start.inc
.include benches/code.inc
Ven enlevel 0 1

* stimulus, chosen by the control block before each run
* mode 0: rising ramp of half a nominal a microsecond through 0.75 of nominal at 0.2 us
* mode 1: rising staircase from base
* mode 2: high for thigh, then a falling ramp of half a nominal a microsecond from base
* mode 3: high for thigh, then a falling staircase from base
Vmode mode 0 0
Vbase base 0 {anom}
Vhigh high 0 {1.4*anom}
Vstep step 0 0.005
Vtstep tstep 0 250n
Bamp amp 0 V = v(mode) < 0.5 ? {anom}*max(0, 0.75 + (time - 200n)*0.5e6)
+ : v(mode) < 1.5 ? v(base)*(1 + v(step)*(time < {tsettle} ? 0 : floor((time - {tsettle})/v(tstep)) + 1))
+ : v(mode) < 2.5 ? (time < {thigh} ? v(high) : max(0, v(base) - {anom}*(time - {thigh})*0.5e6))
+ : (time < {thigh} ? v(high) : v(base)*(1 - v(step)*(time < {thigh + tsettle} ? 0 : floor((time - {thigh + tsettle})/v(tstep)) + 1)))
Xin amp inp inn input_drive fin=50e6

* nominal amplitude as a constant column for the measurement
Vnom pnom 0 {anom}

* seen latches once the flag has asserted; done is high once it has fallen again
Bseen 0 seen I = v(flag) > 0.9 ? 100u : 0
Cseen seen 0 1p
Rseen seen 0 1g
Bdone done 0 V = v(seen) > 0.5 && v(flag) < 0.3 ? 1 : 0

* Sparse 1.3 and 1000 operating-point iterations, as in the hyst bench
.option num_threads=1 method=gear reltol=1e-4 rshunt=1e12 itl1=1000
.control
save v(amp) v(flag) v(vddl) v(done) v(pnom)
set wr_singlescale
set wr_vecnames

* assert: ramp, coarse staircase, fine staircase
alter @vmode[dc] = 0
stop when v(flag) > 0.9
tran 0.2n 1.7u 0 0.33n
let start = 0.85*v(amp)[length(v(amp)) - 1]
delete all
save v(amp) v(flag) v(vddl) v(done) v(pnom)
alter @vbase[dc] = $&start
alter @vmode[dc] = 1
stop when v(flag) > 0.9
tran 0.2n 8.5u 0 0.33n
let start = 0.94*v(amp)[length(v(amp)) - 1]
delete all
save v(amp) v(flag) v(vddl) v(done) v(pnom)
alter @vbase[dc] = $&start
alter @vstep[dc] = 0.0025
alter @vtstep[dc] = 1u
stop when v(flag) > 0.9
tran 0.2n 32.5u 0 0.33n
let amp = v(amp)
let flag = v(flag)
let vddl = v(vddl)
let nominal = v(pnom)
wrdata steady_rise.dat amp flag vddl nominal
let top = v(amp)[length(v(amp)) - 1]
let high = 1.4*top
delete all
save v(amp) v(flag) v(vddl) v(done) v(pnom)

* deassert: the same from a flag raised at 1.4 times the assert
alter @vhigh[dc] = $&high
alter @vbase[dc] = $&top
alter @vmode[dc] = 2
stop when v(done) > 0.5
tran 0.2n 2.5u 0 0.33n
let start = 1.15*v(amp)[length(v(amp)) - 1]
delete all
save v(amp) v(flag) v(vddl) v(done) v(pnom)
alter @vbase[dc] = $&start
alter @vstep[dc] = 0.005
alter @vtstep[dc] = 250n
alter @vmode[dc] = 3
stop when v(done) > 0.5
tran 0.2n 9u 0 0.33n
let start = 1.06*v(amp)[length(v(amp)) - 1]
delete all
save v(amp) v(flag) v(vddl) v(done) v(pnom)
alter @vbase[dc] = $&start
alter @vstep[dc] = 0.0025
alter @vtstep[dc] = 1u
stop when v(done) > 0.5
tran 0.2n 33u 0 0.33n
let amp = v(amp)
let flag = v(flag)
let vddl = v(vddl)
let nominal = v(pnom)
wrdata steady_fall.dat amp flag vddl nominal
.endc
.end
