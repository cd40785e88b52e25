* dc: rectifier transfer against |vd| over -200 to +200 mV
.param code=4
.include benches/macro.inc
.include benches/code.inc
Ven enlevel 0 1

* differential input at 1.65 V, 50 ohm a side
Vd vd 0 0
Bp sp 0 V = 1.65 + v(vd)/2
Bn sn 0 V = 1.65 - v(vd)/2
Rp sp inp 50
Rn sn inn 50

.option num_threads=1 method=gear reltol=1e-4
.control
save v(vd) v(xdut.x) v(vref)
dc Vd -0.2 0.2 2m
set wr_singlescale
set wr_vecnames
let x = v(xdut.x)
let vref = v(vref)
let vd = v(vd)
wrdata dc.dat vd x vref
.endc
.end
