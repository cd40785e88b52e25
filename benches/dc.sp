* dc: rectifier transfer against |vd| over -200 to +200 mV, as operating points
* The loaded core alone, with its bias and averager, so that no latch of the comparator
* folds the sweep back.
.include benches/core.inc

Vdd vdd 0 {vdd}
Vsup vsup 0 {vdd}
Vd vd 0 0
Xcore vd x x x vdd vsup loaded_core

* 1 Tohm from every node to ground lets Newton's method start where the sweep would otherwise
* step gmin for minutes, as a core with its sink off does; it moves x by far less than 1 uV.
.option num_threads=1 rshunt=1e12
.control
save v(vd) v(x) v(xcore.vref)
dc Vd -0.2 0.2 0.001
set wr_singlescale
set wr_vecnames
let vd = v(vd)
let x = v(x)
let vref = v(xcore.vref)
wrdata dc.dat vd x vref
.endc
.end
