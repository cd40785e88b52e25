* powerup: first wake after the supplies rise from 0 V, with no input or with apk at code
.param code=0 apk=0
.param tramp=2u ten=4u
.csparam tstop={ten + (apk > 0 ? 1.5u : 3.1u)}
.include benches/dut.inc
.include benches/code.inc

* The operating point has both supplies at 0 V, so the macro's nodes start where an unpowered
* part rests; the reference current is up from the start, its own supply outside the macro.
Vdd vdd 0 PWL(0 0 {tramp} {vdd})
Vddl vddl 0 PWL(0 0 {tramp} {vddl})
Vsup vsup 0 {vdd}
Ven enlevel 0 PWL(0 0 {ten} 0 {ten + 0.5n} 1)

* the input, if any, is present 0.2 us before en
Vamp amp 0 PWL(0 0 {ten - 0.2u} 0 {ten - 0.2u + 1n} {apk})
Xin amp inp inn input_drive fin=50e6

.include benches/solver.inc
.control
save v(en) v(flag) v(vddl) v(amp) v(vref) v(xdut.avg) v(xdut.tap) v(xdut.xcmp.vcas) v(xdut.ready)
tran 0.2n $&tstop 0 2n
set wr_singlescale
set wr_vecnames
let en = v(en)
let flag = v(flag)
let vddl = v(vddl)
let amp = v(amp)
let avg = v(xdut.avg) - v(vref)
let tap = v(xdut.tap) - v(vref)
let vcas = v(xdut.xcmp.vcas)
let ready = v(xdut.ready)
wrdata powerup.dat en flag vddl amp avg tap vcas ready
.endc
.end
