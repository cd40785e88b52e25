* Ocadet macro with its reference current, enable drive and flag load; the supplies are the bench's
.include cells/ddcc.spice
.include cells/rectifier.spice
.include cells/bias.spice
.include cells/averager.spice
.include cells/ladder.spice
.include cells/comparator.spice
.include cells/wake.spice
.include cells/levelup.spice
.include cells/leveldown.spice
.include cells/ocadet.spice
.include benches/fixture.inc

* reference voltage, and the reference current from supply vsup
Vref vref 0 1.65
Xiref iref vsup iref_source

* enable from 1.2 V logic, level 0 to 1 on node enlevel
Xen enlevel en vddl logic_drive

Xdut inp inn vref iref en code0 code1 code2 flag vdd vddl 0 ocadet

* one standard-cell input on the flag
Cflag flag 0 5f

