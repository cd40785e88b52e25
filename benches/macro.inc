* Ocadet macro with its supplies, reference current and enable drive
.include benches/dut.inc

* supplies; the reference current has its own supply, outside the macro's current
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Vsup vsup 0 {vdd}
