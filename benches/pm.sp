* pm: loop gain of the conveyor holding x, broken at its sense gate, vd = +vdpk and -vdpk
.param vdpk=0.1
.include benches/core.inc

Vdd vdd 0 {vdd}
Vsup vsup 0 {vdd}

* conveyor A holds x at +vdpk, B at -vdpk; a 0 V source breaks each loop at the gate
Vdpos vdpos 0 {vdpk}
Xpos vdpos xsa_pos xpos xpos vdd vsup loaded_core
Vinjpos xsa_pos xpos dc 0 ac 1

Vdneg vdneg 0 {-vdpk}
Xneg vdneg xneg xsb_neg xneg vdd vsup loaded_core
Vinjneg xsb_neg xneg dc 0 ac 1

.option num_threads=1 method=gear reltol=1e-4
.control
save v(xpos) v(xsa_pos) v(xneg) v(xsb_neg)
ac dec 40 1k 20g
set wr_singlescale
set wr_vecnames
let loop_pos = -v(xpos)/v(xsa_pos)
let re = real(loop_pos)
let im = imag(loop_pos)
wrdata pm_pos.dat re im
let loop_neg = -v(xneg)/v(xsb_neg)
let re = real(loop_neg)
let im = imag(loop_neg)
wrdata pm_neg.dat re im
.endc
.end
