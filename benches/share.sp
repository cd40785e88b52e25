* share: the loser's X-stage current over the sink's, each conveyor losing in turn
.include benches/core.inc

Vdd vdd 0 {vdd}
Vsup vsup 0 {vdd}
Vd vd 0 0
Xcore vd x x x vdd vsup loaded_core

* The sweep starts at vd = -100 mV, where A loses. Newton's method alone can fail there on the
* extracted core and fall back to a transient op that leaves the conveyors fighting, so the
* first point starts near its own levels.
.nodeset v(x)=1.75 v(xcore.gxa)={vdd - 0.78} v(xcore.gxb)={vdd - 0.86}
.nodeset v(xcore.gka)={vdd - 1.75} v(xcore.gkb)={vdd - 1.4}

* Even from there one sample of twenty (tt, seed 12) found no start, and the fallback left both X
* stages at 1.2 mA; 1 Tohm from every node to ground lets Newton's method start and moves the
* currents by about 2 nA in 300 uA.
.option num_threads=1 method=gear reltol=1e-4 rshunt=1e12
.control
save v(vd) i(v.xcore.vxa) i(v.xcore.vxb)
* only the two ends are read; 20 mV steps gave the same shares as 5 mV steps to five places
dc Vd -0.1 0.1 0.02
set wr_singlescale
set wr_vecnames
let vd = v(vd)
let ia = i(v.xcore.vxa)
let ib = i(v.xcore.vxb)
wrdata share.dat vd ia ib
.endc
.end
