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

All figures below come from the schematic with estimated wire loads (the
drawn rectifier core is not yet used by signoff/ocadet.toml), from the CI run
of 2026-12-25 (`make test` on a clean clone, `signoff run
signoff/ocadet.toml`), except where another run is named.
Mismatch was sampled only in the threshold row (20 fixed-seed samples a
corner). Rows that are not met stand in `signoff/pending` with their reason.

| Row | Limit | Figure | Corners | Status |
|---|---|---|---|---|
| dc_transfer, worst error of \|vd\| | at most 4 mV | 2.76 mV | tt | met |
| rectifier_50m, mean ratio at 100 mV, 50 MHz | 0.9 to 1.1 | 0.557 tt, 0.621 ss_cold, 0.510 ff_hot | all three | not met |
| threshold_code4, assert with mismatch | 37.5 to 62.5 mV | 54.3 to 64.3 tt, 49.9 to 62.0 ss_cold, 56.0 to 64.8 ff_hot; 2 samples at tt and 6 at ff_hot give no assert by 65 mV | all three | not met |
| hysteresis, codes 0, 4, 7 | 1.5 to 4 dB | code 4: 3.33 tt, 3.21 ss_cold, 3.53 ff_hot; code 7: 3.07, 3.09, 3.01; code 0: no assert on the ramp | all three | not met (code 0) |
| burst_assert, code 4 | at most 250 ns | 56.8 tt, 57.7 ss_cold, 54.2 ff_hot | all three | met |
| burst_deassert, code 4 | at most 500 ns | 197.3 tt, 205.6 ss_cold, 198.4 ff_hot | all three | met |
| burst_deassert_code0 | at most 500 ns | 184.2 tt, 194.0 ss_cold, 185.6 ff_hot | all three | met |
| wakeup_valid | at most 1000 ns | 420.4 tt, 634.0 ss_cold, 494.3 ff_hot | all three | met |
| wakeup_no_input, false asserts | 0 | 0 | all three | met |
| idd_active | at most 2.5 mA | 2.39 mA | tt | met |
| idd_powerdown, entered from a running state | at most 2000 nA | 92.0 nA | ff_hot | met |
| pm_conveyor | at least 55 deg | 31.8 tt, 33.9 ss_cold, 28.6 ff_hot | all three | not met |
| assert_code4 to assert_code7 | within 25% of 50, 75, 110, 160 mV | 60.2, 75.8, 111.5, 161.9 mV | tt | met |
| assert_code0 to assert_code3 | within 25% of 20, 25, 32, 40 mV | no assert on the ramp to 1.3 of nominal; 48.7, 51.4, 54.7, 58.2 mV on a ramp to 3.5 of nominal (run build/hyst03) | tt | not met |
| hysteresis_other_codes, codes 1, 2, 3, 5, 6 | 1.5 to 4 dB | codes 5 and 6: 3.13 and 3.34 dB; codes 1 to 3: no assert on the ramp | tt | not met (codes 1 to 3) |
| model_agreement, logic and flow rows | | not built yet | | open |

The planted fault tests/faults/swap_y1_y2.patch is caught by dc_transfer
(396.6 mV against 4 mV in the same CI run), and the layout fault
tests/faults/layout_pair2_drain.patch by lvs on the drawn core
(`signoff run signoff/rectifier.toml --only faults`, 2026-12-25). Stretch
rows are printed as notes: rectifier_100m 0.103 to 0.148, and the conveyor
handover time 4.9 to 5 ns against 0.6 ns.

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
make test     # the layout, the measurement tests, then signoff run on every configuration
```

`make layout` draws the rectifier core's GDS into build/gds/ from
layout/rectifier.py, and `make layout-picture` draws doc/rectifier_layout.png
from it (design note doc/notes/rectifier-layout.md).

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
| layout/ | the rectifier core's klayout.db script and its picture script |
| tests/ | measurement and layout tests, and planted faults under tests/faults/ |
| doc/ | error budget, design review, verification notes and design notes |
