* hyst: ramp 0.4 to top (1.3) of nominal and back at 0.3 of nominal a microsecond, stopped after the deassert
.param code=4
.param top=1.3
.param tramp={3u*(top - 0.4)/0.9}
.csparam tstop={2*tramp}
.include benches/macro.inc
.include benches/code.inc
Ven enlevel 0 1
Vamp amp 0 PWL(0 {0.4*anom} {tramp} {top*anom} {2*tramp} {0.4*anom})
Xin amp inp inn input_drive fin=50e6

* stop marker: high once the flag has asserted and fallen again
Bseen 0 seen I = v(flag) > 0.9 ? 1u : 0
Cseen seen 0 1p
Rseen seen 0 1g
Bdone done 0 V = v(seen) > 0.5 && v(flag) < 0.3 ? 1 : 0

.option num_threads=1 method=gear reltol=1e-4
.control
save v(amp) v(flag) v(vddl) v(done)
stop when v(done) > 0.5
tran 0.2n $&tstop 0 0.2n
set wr_singlescale
set wr_vecnames
let amp = v(amp)
let flag = v(flag)
let vddl = v(vddl)
wrdata hyst.dat amp flag vddl
.endc
.end
