* idd: supply current while running with 100 mV peak at 50 MHz, code 4
.param code=4
.include benches/macro.inc
.include benches/start.inc
.include benches/code.inc
Ven enlevel 0 1
Vamp amp 0 0.1
Xin amp inp inn input_drive fin=50e6

* KLU solves the same matrix as Sparse 1.3 in about 0.8 of the time, to the same printed figures;
* with KLU some mismatch samples find no operating point unless every node has 1 Tohm to ground,
* which moves no figure by more than its last printed digit or two
.option num_threads=1 klu method=gear reltol=1e-4 rshunt=1e12
.control
save i(vdd) i(vddl)
tran 0.2n 1.5u 0 0.2n
let supply = -(i(vdd) + i(vddl))
meas tran active avg supply from=1u to=1.5u
let active_ma = active*1e3
echo "active_ma = $&active_ma"
.endc
.end
