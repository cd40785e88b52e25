* ipd: power-down current, entered from a running state with the input still present
.param code=4
.include benches/macro.inc
.include benches/start.inc
.include benches/code.inc
Ven enlevel 0 PWL(0 1 0.5u 1 0.5005u 0)
Vamp amp 0 0.1
Xin amp inp inn input_drive fin=50e6

* Sparse 1.3 and no shunt: 1 Tohm on every node, which KLU needs, adds about 7 nA to the
* power-down current (135 against 128 nA at ff_hot)
.option num_threads=1 method=gear reltol=1e-4
.control
save i(vdd) i(vddl)
tran 0.2n 2.5u 0 1n
let supply = -(i(vdd) + i(vddl))
meas tran running avg supply from=0.3u to=0.5u
meas tran off avg supply from=2u to=2.5u
let pd_na = off*1e9
let running_ma = running*1e3
echo "pd_na = $&pd_na"
echo "running_ma = $&running_ma"
.endc
.end
