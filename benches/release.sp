* release: code 0 with no input; avg starts above the tap with the flag set and decays to rest
.param code=0
.include benches/macro.inc
.include benches/start.inc
.include benches/code.inc
Ven enlevel 0 1
Vamp amp 0 0
Xin amp inp inn input_drive fin=50e6

* avg starts 16 mV above vref, above the code-0 tap, as a burst would leave it
.ic v(xdut.avg)=1.666

* KLU solves the same matrix as Sparse 1.3 in about 0.8 of the time, to the same printed figures;
* with KLU some mismatch samples find no operating point unless every node has 1 Tohm to ground,
* which moves no figure by more than its last printed digit or two
.option num_threads=1 klu method=gear reltol=1e-4 rshunt=1e12
.control
save v(flag) v(vddl) v(xdut.avg) v(vref)
tran 0.2n 450n 0 1n
set wr_singlescale
set wr_vecnames
let flag = v(flag)
let vddl = v(vddl)
let avg = v(xdut.avg) - v(vref)
wrdata release.dat flag vddl avg
.endc
.end
