* idd: supply current while running with 100 mV peak at 50 MHz, code 4
.param code=4
.include benches/macro.inc
.include benches/code.inc
Ven enlevel 0 1
Vamp amp 0 0.1
Xin amp inp inn input_drive fin=50e6

* The extracted core's operating point needs a conductance on every node and more iterations
* at some codes; 1e10 ohm adds well under a nanoamp a node.
.option num_threads=1 method=gear reltol=1e-4 rshunt=1e10 itl1=400
.control
save i(vdd) i(vddl)
tran 0.2n 1.5u 0 0.2n
let supply = -(i(vdd) + i(vddl))
meas tran active avg supply from=1u to=1.5u
let active_ma = active*1e3
echo "active_ma = $&active_ma"
.endc
.end
