# Ocadet

Ocadet is a loss-of-signal detect macro for the receive path of a PON
subscriber chip. It is built in IHP SG13G2 on the sg13_hv MOS devices and runs
from 3.0 to 3.6 V over -40 to 85 C. It raises `flag` when the peak
differential amplitude at `inp`/`inn` exceeds the level set by a 3-bit code
(20 to 160 mV peak), turns off hard in power-down, and is valid within 1 us of
`en`.

The input is rectified by two differential difference current conveyors
(DDCC, Vx = Vy1 - Vy2 + Vy3) whose X terminals are joined. Each conveyor gets
the input the other way round and both share one current sink, so the X node
follows the larger of +vd and -vd above vref with no diode cut-in. An RC
averager, an rppd string with a tap tree, and a comparator whose
cross-coupled load is split into code-selected legs make the flag. A small
SystemVerilog block, losctl, will sequence and debounce it in the 1.2 V
domain (described in doc/losctl.rst, not built yet).

```
 inp ──┬──► Y1  DDCC A  X ─┐
 inn ──│─┬─► Y2            │
 vref ─│─│─┬──► Y3         ├── x ── averager ── avg ──► (+) comparator ──► level ──► flag
       │ │ │               │      (rppd, cmim)          (-)  hysteresis     down
       │ └─│──► Y1  DDCC B X ─┤                            ▲   legs by code
       └───│──► Y2            │                            │
           └──► Y3         shared sink     vref ── rppd string ── tap tree (code)
 iref ──► bias tree (cascoded mirrors, power-down switches) ──► every block
 en, code[2:0] (1.2 V) ──► level up ──► power-down, tap select, hysteresis legs, wake timer ──► ready
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| inp, inn | input | differential input, 1.65 V common mode |
| vref | input | 1.65 V reference, Y3 of both conveyors and bottom of the string |
| iref | input | 10 uA reference current |
| en | input | enable, 1.2 V logic; low is power-down |
| code0, code1, code2 | input | threshold code, 1.2 V logic; change only while en is low |
| flag | output | signal present, 1.2 V logic; low until the wake timer has run |
| vdd, vddl, vss | supply | 3.3 V analog, 1.2 V logic, ground |

## Results

RESULTS_TABLE

## Set-up and use

The project needs ngspice, the IHP SG13G2 PDK under `PDK_ROOT`, and the
sign-off tool `signoff`, which judges every figure against the
specification. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending`, which lists what is not met or not built yet with its
reason.

Two commands do all of the set-up on a fresh machine:

```
make burst    # the main job: a 50 MHz burst at typical, plotted to doc/burst.png
make test     # the measurement tests, then signoff run on every configuration
```

`.ci/run` installs the packages that it needs and runs `make test`. Longer
runs are make targets outside CI, and their results are recorded in doc/
(`make sigma` for the random offsets).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and ladder.py, which writes ladder.spice |
| benches/ | ngspice testbenches and their fixtures |
| ocadet/ | waveform measurements and plots |
| signoff/ | sign-off configurations, locked limits and the pending list |
| tests/ | measurement tests, and planted faults under tests/faults/ |
| doc/ | error budget, design review, verification notes and design notes |
