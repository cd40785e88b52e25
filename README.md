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
SystemVerilog block, losctl (rtl/losctl.sv, described in doc/losctl.rst),
sequences en and code and debounces the flag in the 1.2 V domain. Its
Icarus testbench and reset test run as the rtl bench, and the flow bench
takes it through the stock OpenROAD flow.

The datasheet (doc/datasheet.rst) gives the pins, operating conditions,
code table and every row of the specification at each corner with its run.
A Python model (ocadet/model.py, doc/model.rst), fed by block runs at each
corner, gives the transfer, the levels of every code and the odds of a
false detect.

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

The rectifier core is drawn (layout/rectifier.py, 301.9 by 231.9 um) and
both configurations simulate it from its extracted layout; the comparator,
the ladder, the averager, the bias tree, the wake timer and the level
shifters are their schematics, with estimated wire loads on the top-level
routes. The column "Extracted" says which blocks a row's bench simulates
from their layout. The figures come from the CI run at 8d6329c of 2026-12-27
(`.ci/run` on a clean clone, which runs `signoff run` on both
configurations; its times are in doc/verification.rst), except where another
run is named. The threshold, release and share rows are the worst of 20
fixed-seed mismatch samples at each corner. Rows that are not met stand in
`signoff/pending` with their reason, and so do the steady rows, which
`make steady` runs outside CI (doc/verification.rst, Steady trips).

| Row | Limit | Figure (tt, ss_cold, ff_hot) | Extracted | Status |
|---|---|---|---|---|
| rectifier_50m, mean ratio at 100 mV, 50 MHz | 0.9 to 1.1 | 1.046, 1.025, 1.083 | rectifier core | met |
| core_rectifier_50m, the same in the core's own configuration | 0.9 to 1.1 | 1.046, 1.025, 1.083 | rectifier core | met |
| rectifier_20mv, mean ratio at 20 mV, 50 MHz | at least 0.8 | 0.841, 0.831, 0.937 | rectifier core | met |
| rectifier_peak_100mv, highest x - vref over the input's peak at 100 mV, 50 MHz | at most 1.15 | 1.035, 0.996, 1.084 | rectifier core | met |
| dc_transfer, worst error of \|vd\| (tt) | at most 4 mV | 1.76 mV | rectifier core | met |
| rest_level, x - vref at vd = 0 at 3.0 and 3.6 V and -40 and 85 C, slow and fast process | at most 4 mV | 7.94 mV at slow, 3.6 V, -40 C; 4.71 and 10.21 mV at fast, -40 C, 3.0 and 3.6 V; -0.51 to 2.84 mV elsewhere | rectifier core | not met |
| assert_code0_cold_high and hysteresis_code0_cold_high, code 0 at 3.6 V and -40 C, slow and fast process | 15 to 25 mV; 1.5 to 4 dB | slow: 16.63 mV and 8.14 dB; fast: no figure (the flag rises too early on the ramp) and no deassert | rectifier core | not met |
| assert_code0_hot_low, code 0 at slow process, 3.0 V and 85 C | 15 to 25 mV | 29.26 mV | rectifier core | not met |
| threshold_code4, assert with mismatch | 37.5 to 62.5 mV | 46.1 to 53.0, 47.2 to 54.1, 43.7 to 50.6 mV | rectifier core | met |
| hysteresis, codes 0, 4, 7 | 1.5 to 4 dB | code 0: 2.78, 2.91, 2.77; code 4: 2.97, 2.84, 3.06; code 7: 3.03, 3.02, 3.15 dB | rectifier core | met |
| assert_code0 to assert_code7 (tt) | within 25% of 20, 25, 32, 40, 50, 75, 110, 160 mV | 23.1, 24.7, 31.7, 39.8, 50.1, 75.5, 110.8, 162.0 mV | rectifier core | met |
| hysteresis_other_codes, codes 1, 2, 3, 5, 6 (tt) | 1.5 to 4 dB | 3.34, 3.21, 3.27, 2.68, 3.05 dB | rectifier core | met |
| release_margin_code0, with mismatch | at least 0 mV | worst 2.61, 2.07, 2.22 mV | rectifier core | met |
| burst_assert, code 4 | at most 250 ns | 69.9, 75.5, 62.3 ns | rectifier core | met |
| burst_deassert, code 4 | at most 500 ns | 109.9, 121.8, 105.0 ns | rectifier core | met |
| burst_deassert_code0 | at most 500 ns | 179.4, 211.5, 169.9 ns | rectifier core | met |
| wakeup_valid | at most 1000 ns | 545.1, 643.4, 410.8 ns | rectifier core | met |
| wakeup_no_input, false asserts | 0 | 0, 0, 0 | rectifier core | met |
| wakeup_valid_powerup, the first en after the supplies rise from 0 V | at most 1000 ns | 443.2, 475.9, 407.0 ns | rectifier core | met |
| wakeup_no_input_powerup, false asserts from the supply ramp to 3 us after the first en | 0 | 0, 0, 0 | rectifier core | met |
| idd_active (tt), iref 10.00 uA | at most 2.5 mA | 2.404 mA | rectifier core | met |
| idd_powerdown, entered from a running state (ff_hot) | at most 2000 nA | 138 nA | rectifier core | met |
| pm_conveyor, at plus and minus 100 mV | at least 55 deg | 70.8, 75.5, 64.4 deg | rectifier core | met |
| pm_conveyor_small, at plus and minus 20 mV | at least 55 deg | 67.1, 74.8, 60.3 deg | rectifier core | met |
| pm_conveyor_rest, at vd = 0, both conveyors holding x | at least 55 deg | 83.6, 79.2, 82.4 deg | rectifier core | met |
| tap_code4, tap at code 4 against the height that cells/ladder.py designs | within 5% | 0.02, -0.09, 0.19 % | none (tap bench: bias tree and string) | met |
| shares_sum, the two keep-alive shares summed, with mismatch | at most 0.95 | worst 0.897, 0.885, 0.907 | rectifier core | met |
| model_agreement, model's mean against transistors at 100 mV, 50 MHz | at most 5% | 1.39, 2.24, 0.75 % (model bench; model from block runs) | rectifier core in the block runs and the transistor run | met |
| lu_b and wide_metal_spacing, drawn core | at most 20 um; at least 0 um | 17.05 um; 0.06 um (`make rules`, which stands in) | layout | met by the own check; open as tool rows |
| logic_bench and logic_reset, failures and unknown outputs of losctl in Icarus (rtl bench) | 0 each | 0 and 0, at no corner | none | met |
| flow_slack_slow, flow_slack_fast, flow_violations, routed losctl (flow bench) | at least 0 ns; at least 0 ns; 0 | 0.321 ns, 0.137 ns, 0 | routed losctl | met |

Stretch rows and printed project rows, which gate nothing:
rectifier_100m gives 1.025, 1.003 and 1.070 (0.9 to 1.1, met);
rectifier_high_amplitudes gives 1.071 and 1.049 at 160 and 200 mV at tt,
1.039 and 1.020 at ss_cold, 1.101 and 1.096 at ff_hot (0.9 to 1.1, missed at
ff_hot);
keepalive_share gives 0.439, 0.432 and 0.445 (0.4 to 0.47, met);
rectifier_gain_50mv gives 0.993 at tt; threshold_code0 spans 19.3 to 25.8,
19.2 to 26.7 and 17.5 to 23.9 mV against 15 to 25 mV (missed by seven samples
of 60 at tt and ss_cold; doc/error_budget.rst); handover_time reads 4.94, 4.76
and 4.89 ns against 0.6 ns, and model_transfer gives 2.37, 1.88 and 2.09 dB
against 1 dB. These four misses stand in `signoff/pending`, with the five crossings
of the specification's ranges that `make crossings` runs, three of which
miss (doc/verification.rst, Crossings). The
conveyor and its design points are described in doc/notes/conveyor-at-speed.md,
doc/notes/handover-charge.md and doc/notes/rest-loop-phase-margin.md, and `make bandwidth` draws the mean against
frequency (doc/bandwidth.png).

The four planted faults were caught in the CI run at 8d6329c:
tests/faults/sink_switch_en.patch (the sink's power-down switch driven by
en) by dc_transfer, tests/faults/string_mirror_ratio.patch (three string
mirror units instead of four, which also moves the model's assert levels)
by tap_code4, tests/faults/losctl_valid_64.patch (valid 64 cycles after en)
by logic_bench, and tests/faults/layout_pair2_drain.patch (a pair's drains
on the wrong fold node in the layout script) by LVS. The drawn core has
zero DRC errors and matches its schematic in LVS, and the project's own
LU.b and wide-metal checks (`make rules`) find no violation.

## Set-up and use

The project needs ngspice, KLayout, Icarus Verilog 13 (`iverilog` on PATH),
OpenROAD and Yosys with OpenROAD-flow-scripts under `FLOW_HOME` (for
losctl's flow), the IHP SG13G2 PDK under `PDK_ROOT`, and the sign-off tool
`signoff`, which judges every figure against the
specification. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending`, which lists every row that is not met with its
reason.

Two commands do all of the set-up on a fresh machine:

```
make burst    # the main job: a 50 MHz burst at typical, plotted to doc/burst.png
make test     # the layout, the measurement tests, then signoff run on every configuration
```

`make model-plots` runs the model bench and the rect bench at typical and
draws doc/transfer.png and doc/codes.png from them (doc/model.rst).
`make layout` draws the rectifier core's GDS into build/gds/ from
layout/rectifier.py, and `make layout-picture` draws doc/rectifier_layout.png
from it (design note doc/notes/rectifier-layout.md).

`make bandwidth` runs the rect bench at 20, 50 and 100 mV from 5 to 100 MHz
at typical on the extracted core, draws doc/bandwidth.png and prints the
handover ratio r fitted at each amplitude. `make offset-groups` prints one
conveyor's offset sigma with mismatch on one device group at a time.

`make datasheet-plots` runs the dc and wake benches at tt and draws
doc/dc_transfer.png and doc/wakeup.png for the datasheet.

`.ci/run` installs the packages that it needs and runs `make test`. Longer
runs are make targets outside CI, and their results are recorded in doc/
(`make sigma` for the random offsets, `make crossings` for five crossings
of the specification's ranges, named in the verification notes, with the
rect bench at 20 and 100 mV, `make steady` for the steady trips at codes 0,
4 and 7, and `make stack` for the drain headroom of the conveyor's
cascode bias stack at every corner, on the schematic).

`make flow` places and routes losctl with the stock OpenROAD-flow-scripts
(under `FLOW_HOME`, /opt/orfs/flow by default) and prints its routed slack
at the slow and fast corners and its violation count. The bench `flow` of
the macro's configuration runs the same script (losctl control block,
Implementation).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and ladder.py, which writes ladder.spice |
| benches/ | ngspice testbenches and their fixtures |
| rtl/ | losctl in SystemVerilog, and its Icarus testbench and reset test under rtl/tb/ |
| ocadet/ | waveform measurements, the behavioural model, plots, the project's own layout rule checks and the logic bench's runner |
| crossings/ | the configuration of the crossings run outside CI (`make crossings`) |
| steady/ | the configuration of the steady trips run outside CI (`make steady`) |
| signoff/ | sign-off configurations, locked limits and the pending list |
| flow/ | losctl's configuration, constraints and script for the stock OpenROAD flow |
| layout/ | the rectifier core's klayout.db script and its picture script |
| tests/ | measurement, layout and logic-runner tests, and planted faults under tests/faults/ |
| doc/ | datasheet, error budget, design review, verification notes and design notes |
