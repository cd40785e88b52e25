Verification
============

Every figure of the specification is made by a plain ngspice testbench under
benches/ and judged by ``signoff``, which runs the benches at the corners of
signoff/ocadet.limits.toml and compares each printed figure with its limit.
What ngspice's ``meas`` cannot make (mean rectified level, handover time,
ramp crossings, burst timing, phase margin) is computed by ocadet/measure.py
as the bench's post script. Its tests are in tests/test_measure.py.

The rectifier core is simulated from its extracted layout in both
configurations (``make layout`` draws it, and signoff extracts it), and every
other block from its schematic. Every bench drives the whole macro, or the
part named below, through the same fixtures (benches/fixture.inc): the input through 50 ohm a side at
1.65 V common mode, iref as 1.2 V over a kit rppd of 120 kohm copied out by a
bench PMOS mirror at the same corner, and the 1.2 V logic pins behind
1 kohm.

Testbenches
-----------

.. list-table::
   :header-rows: 1
   :widths: 12 48 40

   * - Bench
     - Stimulus
     - Figures
   * - dc
     - the loaded rectifier core (benches/core.inc: bias tree, core and
       averager), vd swept from -200 to +200 mV in 1 mV steps as operating
       points
     - max_err_mv, offset_mv
   * - rect
     - a sine of peak ``apk`` (100 mV unless set) at ``fin``, 80 ns to settle
       and then whole periods over the last 120 ns, or the last two periods
       below 16.7 MHz, where the run grows to hold them
     - mean_ratio, peak_ratio (highest x - vref over the input's own peak),
       handover_ns, delay_ns
   * - thresh
     - 50 MHz at the code's amplitude, ramped at two nominal amplitudes a
       microsecond, through 0.75 of nominal at 0.2 us and up to 1.5,
       stopped after the assert
     - assert_mv
   * - hyst
     - 50 MHz, ramped at one nominal amplitude a microsecond through 0.75
       of nominal at 0.2 us up to the assert, then down at the same rate,
       stopped after the deassert (or 0.3 us after the top with no assert)
     - assert_mv, deassert_mv, hyst_db
   * - steady
     - for each edge, a ramp of half a nominal amplitude a microsecond, then
       a staircase of 0.5% every 250 ns from 15% short of the ramp's edge,
       then one of 0.25% every 1 us from 6% short of that staircase's flip;
       the deassert runs start from 1.4 times the assert found
     - assert_mv, assert_low_mv, deassert_mv, deassert_high_mv,
       hyst_high_db, hyst_low_db (from the last staircase of each edge)
   * - burst
     - 0.3 us quiet, 1 us of 100 mV peak at 50 MHz, quiet until the flag
       falls
     - t_assert_ns, t_deassert_ns
   * - wake
     - en rises with 100 mV at code 4, falls, and rises again with no input
       at code 0
     - t_valid_ns, false_asserts
   * - powerup
     - every node of the macro where an unpowered part rests (the operating
       point with vdd and vddl at 0 V), both supplies ramped over 2 us with en
       low, en 2 us after the ramp; no input at code 0, or 100 mV at code 4
       from 0.2 us before en
     - false_asserts (from the ramp to 3 us after en) or t_valid_ns
   * - idd, ipd
     - running with 100 mV at the input; power-down entered from the
       running state
     - active_ma, pd_na
   * - pm
     - the loaded core, loop broken where x feeds both sense pins and at
       the holding conveyor's sense pin alone, by voltage and then current
       injection, vd of plus and minus ``vdpk`` (100 mV unless set; 20 mV
       for pm_conveyor_small, 0 for pm_conveyor_rest, where only the joint
       break is read)
     - pm_deg, the worst break by Middlebrook's combination
   * - release
     - code 0 with no input; avg starts 16 mV above vref with the flag set
       and decays to its level at rest, 450 ns
     - margin_mv, trip_mv, rest_mv
   * - tap
     - the bias tree and string alone at ``code`` (4 for its row), as an
       operating point
     - tap_mv, tap_err_pct (against the height that cells/ladder.py designs
       for the code), designed_mv
   * - model
     - a command (``python3 -m ocadet.model bench``) that runs its own block
       decks and the loaded core at 100 mV peak, 50 MHz (doc/model.rst)
     - mean_err_pct, transfer_err_db, the model's assert and deassert of
       every code, the noise and false-detect odds estimates
   * - offset_rect
     - the loaded rectifier core at vd of plus and minus 50 mV (DC)
     - offset_a_mv, offset_b_mv, offset_mean_mv
   * - offset_cmp
     - the comparator alone, avg ramped 20 mV past a fixed tap and back
     - offset_mv, hysteresis_mv
   * - rtl
     - losctl in Icarus against a behavioural model of the flag, and its
       reset test (a command, ``python3 -m ocadet.rtl``, at no corner;
       the losctl description gives its checks)
     - failures, unknown_outputs

The two offset benches carry no rows. ``make sigma`` runs each of them over
20 fixed-seed mismatch samples at typical, and the error budget records the
result. ``make offset-groups`` runs offset_rect the same way once for each
device group of the conveyor, with the kit's mismatch switched off
(``mm_ok=0``) on every other MOS and rppd, and prints each group's sigma
(ocadet/offset_groups.py, tests/test_offset_groups.py).

``make bandwidth`` runs the rect bench at 20, 50 and 100 mV from 5 to
100 MHz at typical on the extracted core, draws doc/bandwidth.png and fits
the handover ratio r = 2 (1 - mean) of the architecture's charge model
through the origin over the points whose mean is at least 0.5
(``fit_handover_slope`` in ocadet/measure.py). Neither target runs in CI.

Ramp figures
------------

In every bench that drives the whole macro, en is already high at the
operating point, so the macro starts awake and avg starts at its level at
rest. The wake timer only runs in the wake and powerup benches. The thresh and hyst ramps
therefore need no wake time, only about five averager time constants
(0.3 us) before they reach 0.75 of nominal.

On a ramp the flag rises later than the amplitude that trips it, for two
reasons. The averager lags the rectifier's mean by its time constant, which
measure.py fits in every run from the settling of avg at the start (59 ns
at tt, 67 ns at ss_cold and 53 ns at ff_hot in the thresh runs under Run
time). The
comparator then flips late, because its hysteresis loop passes slowly
through the fold at the trip point. That lag is not a fixed delay like the
39 to 51 ns of a 3 mV step. It grows as the ramp slows, roughly as the slope
of avg to the power -1/3, and measure.py takes it as 107 ns at 20 mV/us of
avg. At code 4 and tt this is 106 ns on the new ramp and about 200 ns on the
old thresh ramp.

measure.py takes both lags off to find the static crossing, and then adds
back the decision lag of the ramp that each bench ran before (0.15 of
nominal a microsecond for thresh, 0.3 for hyst). The figures therefore keep
the values of the slower benches, including the decision lag that those
carried. At code 4 and tt that is 1.5 mV on the thresh figure, and 2.4 and
2.6 mV on the hyst assert and deassert. The 107 ns was fitted at tt to runs
of code 4 at 0.25, 0.5, 1 and 2 of nominal a microsecond and of codes 4 and
7 on the hyst ramp, against the slow benches. The corrected figures stay within 0.6 mV of
the slow benches' figures in every run of the table under Run time.
Note that the correction is a fit, and the largest miss is the code-4
deassert, 0.59 mV low, which raises that hysteresis by 0.15 dB.

Hold runs, with the input held at a fixed amplitude for up to 1.6 us,
put the static code-4 assert at tt between 57.5 and 57.75 mV (schematic,
runs build/try_hold_tt and build/try_hold2_tt): 57.5 mV gives no assert,
57.75 mV asserts after 0.93 us. The thresh figure at tt (59.3 mV) is
therefore 1.6 to 1.8 mV above the static threshold, and the hysteresis
figures are larger than the static ones for the same reason. measure.py
puts the static crossing of the new tt run at 58.0 mV, 0.25 to 0.5 mV above
the hold runs, so the fitted decision lag is a little short for the
slowest approach.

Steady trips
------------

The hyst bench's figures carry the decision lag of its reference ramp,
about 1 mV on each edge at code 0, so its hysteresis reads about 1 dB above
the ratio of the trips for a steady input. The steady bench finds those
trips. For each edge a ramp places a coarse staircase, and the coarse
staircase, which flips 1 to 2% late because the comparator decides slowly
near its trip, places a fine one of 0.25% every microsecond. The level at
which the fine staircase flips bounds the trip on its far side, and the
level before it, held a whole microsecond without a flip, on its near side. In the runs
below the fine staircase started 3% short of the coarse flip. It now starts
6% short, because at codes 1 and 2 at tt it flipped on its first step from
3%.
So assert_mv and deassert_mv give the largest hysteresis that the run
allows (hyst_high_db) and assert_low_mv and deassert_high_mv the smallest
(hyst_low_db), 0.09 dB apart. A flip on a staircase's first or second
level is refused, as the staircase then started too near the trip.

Its runs took 25 to 45 minutes each here, sharing the machine, so ``make steady`` runs them
outside CI, at codes 0, 4 and 7 at tt, ss_cold and ff_hot, with
steady/ocadet.toml. That configuration adds the bench and its rows to the
macro's own: steady_hysteresis_low (at least 1.5 dB), steady_hysteresis_high
(at most 4 dB) and the assert window of each code. The runs below were made
with signoff sim on the extracted core with no mismatch, on 2026-12-26.

With the comparator's base at 1.26 um (the cells since f7b672e), in a copy
of the tree whose fixture still had its rppd at 470 um. Each pair is the
level held without a flip and the level that flipped, in mV:

.. list-table::
   :header-rows: 1
   :widths: 20 28 28 24

   * - Corner, code
     - Assert
     - Deassert
     - Hysteresis
   * - tt, 0
     - 21.87, 21.92
     - 17.51, 17.47
     - 1.93 to 1.97 dB
   * - tt, 4
     - 47.11, 47.22
     - 37.62, 37.52
     - 1.95 to 2.00 dB
   * - tt, 7
     - 155.31, 155.69
     - 117.74, 117.44
     - 2.41 to 2.45 dB
   * - ss_cold, 0
     - 22.24, 22.30
     - 17.61, 17.56
     - 2.03 to 2.07 dB
   * - ss_cold, 4
     - 48.27, 48.39
     - 38.94, 38.85
     - 1.87 to 1.91 dB
   * - ss_cold, 7
     - 156.74, 157.12
     - 120.95, 120.64
     - 2.25 to 2.29 dB
   * - ff_hot, 0
     - 20.00, 20.05
     - 16.22, 16.18
     - 1.82 to 1.86 dB
   * - ff_hot, 4
     - 44.35, 44.46
     - 35.49, 35.40
     - 1.94 to 1.98 dB
   * - ff_hot, 7
     - 152.07, 152.44
     - 113.62, 113.33
     - 2.53 to 2.58 dB

Every steady row is met there. With the base at 1.245 um (the tree at
5229331) code 0 gave 1.35 to 1.39, 1.46 to 1.50 and 1.25 to 1.29 dB at tt,
ss_cold and ff_hot, code 4 1.62 to 1.67, 1.57 to 1.62 and 1.57 to 1.62 dB,
and code 7 2.34 to 2.38, 2.18 to 2.22 and 2.43 to 2.47 dB (design note on
the steady hysteresis). The tt figure at code 0 agrees with hold runs of
2.2 us, which put it between 1.27 and 1.45 dB. On the tree at f7b672e
(fixture at 10.00 uA, fine staircase 3% short), codes 3, 5 and 6 at tt give 2.25 to 2.30, 1.83 to 1.87 and 2.39
to 2.44 dB (signoff sim, 2026-12-26, extracted core). At codes 1 and 2 that
staircase started too near the deassert and the runs gave no figure. With
the fine staircase 6% short (tree at 7b1c7f9) they give 2.20 to 2.24 and
2.12 to 2.16 dB.

Handover time
-------------

The rect bench's handover_ns is the mean time after each zero crossing of
vd before x - vref follows ``|vd|`` again. x is first compared with ``|vd|``
delayed by the follower's fitted lag, and the median error over the
falling halves of ``|vd|`` is taken off as the static offset, so an offset of
a few millivolts no longer pins the figure at its 5 ns ceiling. x follows
once the remaining error stays within 2% of the peak of ``|vd|`` (2 mV at
100 mV). With this rule the first cut's rect bench at tt read 5 ns, with a mean
ratio of 0.557 and a fitted lag of 1.09 ns (schematic, run
build/new_rect_tt), because x did not follow ``|vd|`` at all at 50 MHz. The new
conveyor still reads the 5 ns ceiling at every corner, because x overshoots
and rings after each handover (design note on the conveyor at speed).

The dc bench was a slow ramp of the whole macro, because a DC sweep of the
macro cannot step through the comparator's latch. With the new conveyor the
ramp's 50 mV/us is no longer slow: the new winner's gate is integrated
across the Miller pair by a few millivolts of error, so x lagged the ramp by
up to 2.7 mV after each zero crossing and then jumped 4.9 mV when the
loser's keep-alive caught it (schematic, tt). The DC transfer is therefore
taken as operating points of the loaded core, which has no latch, and gives
0.45 mV at tt (schematic).

The release bench reads the trip as avg at the moment the flag falls. avg
is still falling then, so this lies below the static falling trip by the
comparator's decision lag, and the margin errs low. The level at rest is
the mean of the last 30 ns, which must have settled to 0.15 mV over the
last 60 ns, or the run fails.

Every bench of the whole macro runs with ``rshunt=1e10`` (``1e12`` in the
wake bench) and ``itl1=400``. With the extracted core the operating point
failed to converge at codes 2, 4, 5, 6 and 7 without them (hyst and thresh
at tt); the shunt adds well under a nanoamp a node. The ipd bench has only
``itl1=400``, because it measures nanoamps.

Planted faults
--------------

tests/faults/sink_switch_en.patch drives the sink's power-down switch in
the bias tree with en instead of enb, so the switch holds the sink's mirror
gate at vss while the macro runs. It is aimed at dc_transfer, and the bias
tree stays schematic, so the patch reaches the run. On a patched copy the dc
bench at tt gave 1650 mV against the 4 mV limit (signoff sim, schematic bias,
extracted core not yet in the configuration, 2026-12-25).

tests/faults/string_mirror_ratio.patch leaves the string branch of the bias
tree with three mirror units and cascodes instead of four, so ib_str falls to
about 3.75 uA and every tap a quarter. It is aimed at tap_code4, whose bench
is one operating point. On a patched copy (signoff sim, 2026-12-25) the tap
at code 4 gave 17.80, 17.77 and 17.83 mV at tt, ss_cold and ff_hot, 25.6%
below the 23.92 mV that cells/ladder.py designs, against the row's band of
plus and minus 5% (23.73, 23.70 and 23.78 mV clean, -0.8%). The row held the
tap within 22.72 to 25.12 mV until the run recorded below, and compares it
with the designed height since then, so that it still holds after the taps
are set again. The model bench at
tt put the code-4 assert at 40.0 mV against 47.9 mV clean (and code 7 at 130.9
against 166.2 mV), with the taps read a quarter low.

In the CI run at 51a036b the faults check caught this fault by tap_code4
(17.77 to 17.83 mV over the three corners), the sink fault by dc_transfer
(1650 mV at tt), the logic fault by logic_bench (319 failures) and the
layout fault by LVS (unmatched fold nodes of both conveyors).

tests/faults/layout_pair2_drain.patch puts the drains of one side of pair 2
on the wrong fold node in layout/rectifier.py. Its entry in
signoff/rectifier.toml draws the GDS again from the patched script, and LVS
catches it.

tests/faults/losctl_valid_64.patch makes losctl raise valid 64 cycles after
en instead of 128. It is aimed at logic_bench, and a patched copy gives 319
failures of the logic bench (``python3 -m ocadet.rtl``, 2026-12-25).

The first fault, tests/faults/swap_y1_y2.patch, crossed Y1 and Y2 in
cells/rectifier.spice. Once the core is simulated from its layout, that patch
no longer reaches a run, so it was removed.

Run time
--------

One threshold run at ss_cold (code 4, no mismatch, the whole macro,
stopped after the assert at 2.69 us) took 160 s of CPU time in ngspice,
about 60 s per simulated microsecond including the model load. It was timed
with ``/usr/bin/time`` on a copy of the run folder of
``signoff sim signoff/ocadet.toml thresh --corner ss_cold --samples 0``,
on this project's 8-core build machine while other runs shared it.

The whole of ``.ci/run`` on a clean clone with an empty HOME took 2299 s
(38.3 minutes) of wall time on the same 8-core machine, with nothing else
running (an earlier CI run of 2026-12-25, before the ramp benches were
shortened, timed with ``/usr/bin/time``). Of this,
``signoff run signoff/ocadet.toml`` took 2112 s for its rows and 11 s for
the planted fault, ``signoff run signoff/rectifier.toml`` took 166 s, and
the package install and pytest took the rest. A second run on a clean
clone later the same day gave the same figures in 2352 s (39.2 minutes).
The aim of 30 minutes is missed by 8 to 9 minutes. The plan estimated 25 s of CPU per simulated
microsecond, and the ss_cold run above took about 60 s, so the sampled
threshold runs and the hysteresis runs cost more than twice the budget.
Both benches already stopped at their last edge, so the time was won back
by faster ramps. The runs below compare the benches before and after that
change on the schematic, one run each with ``signoff sim
signoff/ocadet.toml BENCH --corner CORNER -j 1`` (``--samples 0`` for
thresh, ``--at code=N`` for hyst and burst), timed with ``/usr/bin/time``
on the shared 8-core machine. CPU time is user time and includes the
post script.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Run (schematic)
     - Before: figures, CPU time
     - After: figures, CPU time
   * - thresh, code 4, tt
     - 59.315 mV, 150.8 s
     - 59.52 mV, 46.7 s
   * - thresh, code 4, ss_cold
     - 54.339 mV, 135.9 s
     - 54.455 mV, 47.7 s
   * - thresh, code 4, ff_hot
     - 61.965 mV, 173.0 s
     - 62.267 mV, 43.8 s
   * - hyst, code 4, tt
     - 60.212 and 41.036 mV, 3.330 dB, 194.8 s
     - 60.397 and 40.444 mV, 3.483 dB, 66.8 s
   * - hyst, code 7, tt
     - 161.89 and 113.74 mV, 3.066 dB, 232.5 s
     - 162.16 and 113.32 mV, 3.112 dB, 61.3 s
   * - burst, code 4, tt
     - 56.797 and 197.32 ns, 118.0 s
     - 56.797 and 197.32 ns, 64.8 s

From these runs, the 60 sampled thresh runs should take about 2800 s and
the 14 hyst runs about 900 s, about an hour together against about 3.4
hours before. This is an estimate from the nominal runs, not a CI run.
Samples that assert near nominal stop earlier, and samples with no assert
run to the end of the ramp at 1.35 us.

The maximum time step stayed at 0.2 ns in these runs. A coarser step moves the figure,
because the rectifier's mean depends on the edges of the handover. On the
old thresh ramp at tt (schematic) the code-4 figure was 59.315 mV at
0.2 ns, 59.427 mV at 0.33 ns, 59.665 mV at 0.5 ns and 60.653 mV at 1 ns,
for 150.8, 87.4, 63.2 and 46.3 s. On the new ramp, 0.33 ns gives 59.627 mV
against 59.52 mV in 25.1 s against 46.7 s. The wake bench is unchanged,
because its no-input phase must last 3 us and only about 0.2 us of its
first enabled span could go.

With the new conveyor and the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The extracted core is slower to simulate than its schematic, and the new
release row adds 60 sampled runs. ``make signoff`` in the working tree on
2026-12-25, on the 8-core machine with the crossings run sharing it for its
last ten minutes, took 31.6 minutes of wall time and 13,343 s of CPU (user
plus system, ``/usr/bin/time -v``), 3.7 CPU hours. The wall time of each
run, summed over the runs of a bench, was:

.. list-table::
   :header-rows: 1
   :widths: 20 12 20 48

   * - Bench
     - Runs
     - Wall time summed
     - Simulated time a run
   * - thresh
     - 60
     - 3846 s
     - up to the assert, 0.5 to 1 us
   * - release
     - 60
     - 2187 s
     - 450 ns
   * - rect
     - 8, and 3 in the core's configuration
     - 2499 s, and about 900 s
     - 400 ns at a 20 ps step
   * - hyst
     - 14
     - 1520 s
     - up to the deassert, 1 to 1.4 us
   * - wake
     - 3
     - 1048 s
     - 5.1 us
   * - burst
     - 6
     - 811 s
     - up to the deassert after 1.3 us
   * - ipd, idd
     - 1 each
     - 203 s, 125 s
     - 2.5 us, 1.5 us
   * - pm, dc
     - 6, 1
     - 51 s, 8 s
     - AC and DC

That is over the 3-hour cap, so four benches were made cheaper without
dropping a row, corner or sample: thresh, hyst and release take a maximum
step of 0.33 ns instead of 0.2 ns, and rect runs 300 ns instead of 400 ns,
which still leaves 100 ns for the start and the same 200 ns measuring
window. The effect on the marginal figures was checked before CI (below).

The checks of the marginal figures with the cheaper benches, on the extracted
core (``signoff sim``, 2026-12-25): threshold_code4 over 20 samples gave
38.0 to 62.1 mV at ss_cold and ff_hot together with the 0.33 ns step,
against 38.1 to 62.3 mV with 0.2 ns in the run above; rect at 300 ns gave
0.9088 at ss_cold and 0.9835 at tt, against 0.9087 and 0.9836 at 400 ns.

The CI run at 131b50a
~~~~~~~~~~~~~~~~~~~~~

``.ci/run`` on a clean clone with an empty HOME (``/usr/bin/time -v bash
.ci/run``, CI=true), on the 8-core machine with nothing else running, on
2026-12-25, at commit 131b50a: exit 0, both configurations SIGNOFF OPEN, 30.3 minutes of wall
time (1818 s from the script's own clock for ``make test``) and 11,610 s of
CPU (11,566 s user, 44 s system), 3.2 CPU hours. An earlier run of the same
content, with the crossings run sharing the machine for its first quarter
hour, took 36.9 minutes and 11,358 s. The wall time of each bench's runs,
summed, in the clean run:

.. list-table::
   :header-rows: 1
   :widths: 30 14 20

   * - Bench
     - Runs
     - Wall time summed
   * - thresh
     - 60
     - 3179 s
   * - rect (both configurations)
     - 11
     - 2813 s
   * - release
     - 60
     - 1546 s
   * - hyst
     - 14
     - 1363 s
   * - wake
     - 3
     - 1059 s
   * - burst
     - 6
     - 785 s
   * - ipd, idd
     - 1 each
     - 220 s, 136 s
   * - pm, dc
     - 6, 1
     - 53 s, 9 s

The rest is pytest, ``make rules`` (about 2.6 minutes on one core for the
LU.b search), the layout, DRC, LVS and extraction, and the two faults.

The total misses both the 2.5-hour aim and the 3-hour cap, and it stands in
signoff/pending. On a 2-core machine it would take about 97 minutes, inside
the 120-minute limit but with little room. The cheaper benches saved less
than the estimate, because the extracted core costs more per simulated
microsecond than the schematic did. The largest items left are the 60
sampled thresh runs, whose ramp holds about 0.3 us before the window opens,
the 11 rect runs at a 20 ps step, and the 60 release runs.

Coarser steps where the figures have room
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The CI run at 131b50a missed the 3-hour cap, so five more benches
were made cheaper, again without dropping a row, corner or sample. Their
maximum step had been set for the ramp benches, while their figures are
times with hundreds of nanoseconds of room or levels with no input at all.
The rect bench takes a 50 ps step instead of 20 ps and runs 200 ns instead
of 300 ns, and its mean is taken over the whole periods in the last 120 ns.
x had settled 40 ns after the start (mean over 6 and 10 periods from 40,
60, 80 and 100 ns all 0.9088 at ss_cold). wake and release take 1 ns, burst
0.5 ns and ipd 1 ns. reltol was left at 1e-4, because 3e-4 and 1e-3 saved
under 10% (thresh at tt, 39.6 s against 36.8 s).

The runs below are ``signoff sim`` on the extracted core, 2026-12-25,
before the change (the CI run, or a run of the same deck) and after it, with
CPU time from ``/usr/bin/time`` on the shared 8-core machine.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Bench
     - Before
     - After
   * - rect, 100 mV, 50 MHz, tt, ss_cold, ff_hot
     - 0.984, 0.909, 1.049 (CI run)
     - 0.98355, 0.90882, 1.0486
   * - rect, 100 mV, 100 MHz, the same corners
     - 0.553, 0.390, 0.808 (CI run)
     - 0.5515, 0.3901, 0.8061
   * - rect, one run at ff_hot, 100 MHz
     - 0.80782, 250 s
     - 0.8071 at 50 ps for 300 ns, 138 s; 12 runs of the new deck 819 s
   * - release, 20 samples at ff_hot, worst margin
     - 1.38 mV (CI run); 5.114 mV and 23.4 s for one tt run
     - 1.3817 mV, 229 s for the 20 runs; 5.114 mV and 15.2 s at tt
   * - wake, t_valid at tt, ss_cold, ff_hot
     - 553.2, 661.9, 491.0 ns (CI run); 288 s at tt
     - 552.4 ns and 119 s at tt; 661.7, 490.6 ns
   * - burst, code 4, assert and deassert at tt, ss_cold, ff_hot
     - 67.0 and 110.5, 80.3 and 111.7, 57.5 and 108.7 ns; 127 s at tt
     - 66.9 and 110.7 (81 s), 80.3 and 111.7, 57.3 and 108.9 ns
   * - ipd, ff_hot
     - 103 nA (CI run)
     - 103.0 nA

The ramp benches thresh and hyst open their window 0.2 us after the start
instead of 0.3 us (three averager time constants instead of four), and
measure.py fits the averager's lag on the run up to 200 ns before the assert
instead of 300 ns, so that a sample that asserts as the window opens still
has 100 points to fit. threshold_code4 over the same 20 samples at ss_cold
and ff_hot moved by -0.11 to +0.27 mV a sample (mean +0.006 mV), with the
worst figures at 62.114 and 38.097 mV against 62.119 and 38.025 mV in the CI
run; 40 runs took 1550 s of CPU, 38.7 s a run. The 14 hyst runs gave the
same figures to within 0.01 dB and 0.01 mV at every code and corner
(for example code 4 at ff_hot 2.383 dB, code 7 at ss_cold 2.696 dB, code 1
at tt 34.81 mV), in 1082 s of CPU, 77 s a run. Both were ``signoff sim`` on
the extracted core, 2026-12-25.

The CI run at 51a036b
~~~~~~~~~~~~~~~~~~~~~

With the cheaper benches, the model, the tap row, losctl's logic bench and
flow and the two new faults, ``.ci/run`` on a clean clone with an empty HOME
(``/usr/bin/time -v bash .ci/run``, CI=true, every other variable cleared
but PATH, PDK_ROOT and FLOW_HOME), on the 8-core machine with nothing else
running, on 2026-12-25 at commit 51a036b: exit 0, both configurations
SIGNOFF OPEN, pytest 184 passed, 19.1 minutes of wall time (1142 s from the
script's own clock for ``make test``) and 6733 s of CPU (6686 s user, 47 s
system), 1.87 CPU hours. That is under both the 2.5-hour aim and the 3-hour
cap. On a 2-core machine the same CPU would take about 56 minutes. The wall
time of each bench's runs, summed, from the run folders' file times:

.. list-table::
   :header-rows: 1
   :widths: 30 14 20

   * - Bench
     - Runs
     - Wall time summed
   * - thresh
     - 60
     - 2129 s
   * - release
     - 60
     - 987 s
   * - hyst
     - 14
     - 944 s
   * - rect (the macro's configuration, and the core's)
     - 8, and 3
     - 470 s, and 166 s for the core's whole spec check
   * - burst
     - 6
     - 501 s
   * - model
     - 3
     - 390 s
   * - wake
     - 3
     - 371 s
   * - idd, ipd
     - 1 each
     - 124 s, 62 s
   * - flow (two threads)
     - 1
     - 69 s
   * - pm, dc, tap, rtl
     - 6, 1, 3, 1
     - 44 s, 7 s, 3 s, 1 s

The macro's spec check took 773 s of wall time and its three faults 8 s.
The rest is pytest, ``make rules`` (about 2.6 minutes on one core), the
layout, DRC, LVS and extraction. The figures of every row are those of the
run at 131b50a to within the changes recorded above (the README's results).

The HOME of that run was a folder left from earlier runs, which held
KLayout's and pip's settings and caches. The commits after it change only
documents, plots, the plot code and the tests, so ``.ci/run`` ran once more
on a clean clone at commit 14873bf, on 2026-12-25, with HOME a new empty
folder (``mktemp -d``) and nothing else on the machine: exit 0, both
configurations SIGNOFF OPEN, pytest 187 passed, 18.2 minutes of wall time
(1087 s for ``make test``) and 6258 s of CPU (6214 s user, 45 s system),
1.74 CPU hours, about 52 minutes on 2 cores. Every figure of both
configurations was the same as in the run at 51a036b, and all four faults
were caught again.

A last run on a clean clone at commit ed67463 (the tap bench and the model's
string deck now share benches/string.inc, and the pending list holds only
its open rows), on 2026-12-25, with HOME a new empty folder and nothing else
on the machine: exit 0, both configurations SIGNOFF OPEN, pytest 187
passed, 19.7 minutes of wall time (1180 s for ``make test``) and 7006 s of
CPU (6956 s user, 50 s system), 1.95 CPU hours, about 58 minutes on 2
cores. Every figure of the macro's configuration was the same as in the run
at 14873bf, and all four faults were caught.

The runs towards the third design point
---------------------------------------

Three runs of ``.ci/run`` on clean clones with HOME a new empty folder, on
2026-12-25, on the 8-core machine:

.. list-table::
   :header-rows: 1
   :widths: 14 40 14 14 18

   * - Commit
     - What changed
     - Wall time
     - CPU (user + system)
     - Result
   * - 7fd48b2
     - tap_code4 against the designed tap, the rect bench's peak figure, the
       rows rectifier_20mv and rectifier_peak_100mv (pending)
     - 20.8 min, with two design runs sharing the cores
     - 6905 s (6854 + 51), 1.92 h
     - exit 0, both configurations SIGNOFF OPEN, pytest 205 passed, four
       faults caught
   * - 54a5220
     - each X stage's supply on a pin of its own and the share bench
     - 21.1 min, shared as above
     - 7098 s (7039 + 59), 1.97 h
     - exit 2: threshold_code4 failed on the new mismatch draw (3 of 20
       ff_hot samples at 35.9 to 36.9 mV); taken out again
   * - 25d8081
     - documents only against 7fd48b2
     - 18.3 min (1098 s for ``make test``), nothing else running
     - 6809 s (6756 + 53), 1.89 h
     - exit 0, both configurations SIGNOFF OPEN, pytest 205 passed, four
       faults caught

On 2 cores that run's CPU would take about 57 minutes. Its 186 figures are
the same as those of the run at 7fd48b2 to the printed digit, and the
README's results table was checked against it row by row. A last run at
ad934df (the bandwidth plot reads its runs through the transfer plot's
reader, and documents) gave exit 0, the same 186 figures, pytest 205 passed
and all four faults caught, in 16.7 minutes of wall time (998 s for
``make test``) and 6340 s of CPU (6295 s user, 45 s system), 1.76 CPU hours,
about 53 minutes on 2 cores.

Crossings
---------

``make crossings`` runs each block's shortest benches once at the corners of
the specification's ranges that CI leaves out, with crossings/ocadet.toml,
which adds these corners to the macro's own configuration: ss_hot (slow,
3.0 V, 85 C, high R and C), ff_hot_low (fast, 3.0 V, 85 C, low R and C),
ff_cold_high (fast, 3.6 V, -40 C, low R and C), ss_low_rc (slow, 3.3 V,
27 C, low R and C) and ff_high_rc (fast, 3.3 V, 27 C, high R and C). It
does not run slow process at 3.6 V and -40 C, fast process at 3.0 V and
-40 C or slow process at 3.6 V and 85 C. At those the macro's own
configuration runs only the dc bench (rest_level) and, at 3.6 V and -40 C,
the hyst bench at code 0. It ran
once on 2026-12-25, on the extracted core, with no mismatch. Figures in the
order ss_hot, ff_hot_low, ff_cold_high, ss_low_rc, ff_high_rc:

.. list-table::
   :header-rows: 1
   :widths: 34 18 48

   * - Row
     - Limit
     - Figures
   * - rectifier_50m (rect, 100 mV, 50 MHz)
     - 0.9 to 1.1
     - 0.878, 0.999, 1.031, 0.982, 0.986: missed at ss_hot, listed in
       signoff/pending
   * - pm_conveyor, at 100 mV
     - at least 55 deg
     - withdrawn: voltage injection alone, which reads high here
       (section on the loop at rest)
   * - pm_conveyor_small, at 20 mV
     - at least 55 deg
     - withdrawn, as above
   * - dc_transfer
     - at most 4 mV
     - 1.72, 2.15, 1.30, 0.78, 1.89 mV
   * - burst_assert and burst_deassert, code 4
     - 250 and 500 ns
     - 86.8 and 121.2, 61.7 and 106.9, 56.1 and 97.1, 62.5 and 100.3,
       71.6 and 121.4 ns
   * - wakeup_valid, with no false assert
     - 1000 ns
     - 705.7, 527.4, 434.0, 561.6, 567.5 ns, no false assert
   * - idd_powerdown
     - 2000 nA
     - 89.8, 95.6, 59.8, 76.8, 69.8 nA

Slow and hot at 3.0 V is, as expected, the worst case for the conveyor's
speed: its unity gain falls to 96 MHz and the mean to 0.878, against 0.909
at ss_cold. The other blocks work at every crossing.

The rect bench was run again at the five crossings once its step had become
50 ps (``signoff sim crossings/ocadet.toml rect --at fin=50e6 --at apk=0.1``,
2026-12-25, extracted core), and gave 0.8779, 0.9987, 1.0308, 0.9816 and
0.9860, the same figures to three places. The other benches of the crossings
were not run again.

The third conveyor
------------------

The cascode bias stack
~~~~~~~~~~~~~~~~~~~~~~

``make stack`` (``signoff sim signoff/ocadet.toml stack --corner
tt,ss_cold,ff_hot --schematic -j 3``, 2026-12-26, schematic, because the
extracted core renames the devices) sweeps vd over plus and minus 200 mV and
prints, for conveyor A, the least drain-source voltage above the saturation
voltage of each device of the bias stack and the fold it biases. ss_cold is
slow process at 3.0 V and -40 C:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Device, least Vds - Vdsat over the sweep
     - tt
     - ss_cold
     - ff_hot
   * - XMPV, the 10 uA PMOS that feeds the lifted stack
     - 393 mV
     - 55 mV
     - 737 mV
   * - XMV1, the lift's upper device
     - 883 mV
     - 969 mV
     - 794 mV
   * - XMV2, the lift's lower device
     - 672 mV
     - 752 mV
     - 592 mV
   * - the fold's cascode (XMCBA)
     - 744 mV
     - 377 mV
     - 1115 mV
   * - the fold's mirror (XMNBA)
     - 616 mV
     - 638 mV
     - 576 mV

Every device is in saturation at every corner. XMPV has the least margin,
55 mV at ss_cold, because the lift was not raised further (finding 31 of the
design review).

The crossings
~~~~~~~~~~~~~

``make crossings`` ran on 2026-12-26 on the conveyor with the 2.43 kohm
and 0.87 pF Miller pair (the tree at feb89a0), on the extracted core with
no mismatch: the rect bench at 20 and 100 mV, the pm bench at vdpk = 0,
0.02 and 0.1, and the dc, burst, wake, powerup and ipd benches. Figures in
the order ss_hot, ff_hot_low, ff_cold_high, ss_low_rc, ff_high_rc:

.. list-table::
   :header-rows: 1
   :widths: 34 18 48

   * - Row
     - Limit
     - Figures
   * - rectifier_20mv (rect, 20 mV, 50 MHz)
     - at least 0.8
     - 0.479, 0.744, 1.330, 0.801, 0.889: missed at ss_hot and
       ff_hot_low, listed in signoff/pending
   * - rectifier_50m (rect, 100 mV, 50 MHz)
     - 0.9 to 1.1
     - 1.004, 1.041, 1.124, 1.039, 1.053: missed at ff_cold_high, listed
   * - rectifier_peak_100mv
     - at most 1.15
     - 1.029, 1.093, 1.027, 1.059, 1.022
   * - dc_transfer
     - at most 4 mV
     - 1.70, 0.98, 10.14, 1.23, 2.54 mV: missed at ff_cold_high, listed
   * - pm_conveyor_rest, at vd = 0
     - at least 55 deg
     - 85.5, 78.2, 89.6, 79.6, 81.1 deg
   * - pm_conveyor_small, at 20 mV
     - at least 55 deg
     - 67.6, 58.5, 80.1, 61.6, 71.7 deg
   * - pm_conveyor, at 100 mV
     - at least 55 deg
     - 73.0, 62.9, 76.3, 64.8, 74.7 deg
   * - burst_assert and burst_deassert, code 4
     - 250 and 500 ns
     - 86.0 and 115.8, 67.2 and 97.7, 49.1 and 122.4, 65.4 and 95.9,
       73.4 and 119.8 ns
   * - burst_deassert_code0
     - 500 ns
     - 185.7, 156.7, no deassert, 156.4, 205.1 ns: missed at ff_cold_high,
       listed
   * - wakeup_valid, with no false assert
     - 1000 ns
     - 632.9, 481.7, 442.2, 547.3, 490.5 ns, no false assert
   * - wakeup_valid_powerup, with no false assert at code 0
     - 1000 ns
     - 518.0, 393.3, 378.3, 407.1, 484.4 ns, no false assert
   * - idd_powerdown
     - 2000 nA
     - 142.4, 135.5, 84.9, 103.7, 120.6 nA

The pm rows are the worst break of each run by Middlebrook's voltage and
current injection (section on the loop at rest below). At ff_cold_high x rests 10.1 mV
above vref with no input, so the code-0 flag never falls; the dc bench on
the schematic traces the rest level to the keep-alive clamps, which still
conduct at vd = 0 when it is cold and the supply is high (signoff/pending,
crossing-ff-cold-high). The 20 mV mean at ss_hot, 0.546 on the conveyor
before, fell with the larger Miller capacitor. Both are open.

``make crossings`` ran again on 2026-12-27 on the cells with the conveyors'
tails and fold tops at 187.5 uA and the gk limiter at 15.3 um (design note
on the active current), with the same benches and the same order:

.. list-table::
   :header-rows: 1
   :widths: 34 18 48

   * - Row
     - Limit
     - Figures
   * - rectifier_20mv (rect, 20 mV, 50 MHz)
     - at least 0.8
     - 0.473, 0.741, 1.331, 0.802, 0.884: missed at ss_hot and
       ff_hot_low, listed in signoff/pending
   * - rectifier_50m (rect, 100 mV, 50 MHz)
     - 0.9 to 1.1
     - 1.002, 1.041, 1.123, 1.039, 1.051: missed at ff_cold_high, listed
   * - rectifier_peak_100mv
     - at most 1.15
     - 1.027, 1.093, 1.027, 1.060, 1.020
   * - dc_transfer
     - at most 4 mV
     - 1.41, 0.77, 10.21, 1.04, 2.60 mV: missed at ff_cold_high, listed
   * - pm_conveyor_rest, at vd = 0
     - at least 55 deg
     - 87.0, 79.3, 91.5, 81.0, 84.4 deg
   * - pm_conveyor_small, at 20 mV
     - at least 55 deg
     - 67.9, 58.6, 80.2, 61.6, 71.9 deg
   * - pm_conveyor, at 100 mV
     - at least 55 deg
     - 73.6, 63.4, 76.6, 65.2, 75.6 deg
   * - burst_assert and burst_deassert, code 4
     - 250 and 500 ns
     - 86.6 and 119.0, 67.5 and 100.2, 49.3 and 125.7, 65.7 and 98.3,
       73.9 and 122.3 ns
   * - burst_deassert_code0
     - 500 ns
     - 187.8, 157.7, no deassert, 157.2, 204.7 ns: missed at ff_cold_high,
       listed
   * - wakeup_valid, with no false assert
     - 1000 ns
     - 634.7, 482.6, 443.6, 546.8, 488.9 ns, no false assert
   * - wakeup_valid_powerup, with no false assert at code 0
     - 1000 ns
     - 516.5, 392.2, 377.0, 405.6, 482.1 ns, no false assert
   * - idd_powerdown
     - 2000 nA
     - 142.5, 135.5, 85.1, 103.7, 121.0 nA

Every row that held in the run of 2026-12-26 still holds. The 20 mV mean at
ss_low_rc, 0.801 before, is 0.802, and chose the limiter's width (design
note on the active current).

Run time on the third conveyor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first ``signoff run signoff/ocadet.toml`` on the third conveyor (working
tree, 2026-12-25, 8-core machine, ``/usr/bin/time -v``) took 14,435 s of
user time, 4.0 CPU hours, against the 2.5-hour aim for the whole of
``.ci/run``. The wall time of each bench's runs, summed from the run
folders' file times, put the threshold runs first (120 runs, 6,800 s, now
that threshold_code0 samples code 0 as well), then rect (16 runs,
1,573 s), release (1,300 s), hyst (1,293 s) and the model (1,191 s). Two
items were failures rather than cost: the model's string deck found no
operating point at tt and ran its transient fallback for minutes before
failing, and the planted sink fault's dc sweep, whose core has no sink,
stepped gmin for 812 s before it gave its figure. The changes, each checked
against the figures of that run:

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Change
     - Check
     - Saving
   * - 1 Tohm from every node to ground (``rshunt=1e12``) in the model's
       string deck, the share bench and the dc bench
     - the string deck's taps within 0.8% of the designed heights, as the
       tap bench gives; the shares moved by about 2 nA in 300 uA; dc_transfer
       1.672 mV either way; the sink fault still gives 1642 mV
     - the sink fault's dc run from 812 s to 5 s; the model no longer
       fails at tt
   * - KLU as ngspice's linear solver in the transient benches (thresh,
       rect, release, burst, wake, idd), with the same shunt
     - every figure of the run again to its last printed digit or two; KLU
       alone found no operating point in eight runs of about 290, and with
       the shunt in one (hyst at ss_cold, code 7), so hyst keeps Sparse
       1.3; ipd keeps Sparse 1.3 with no shunt, because the shunts add
       about 7 nA to its 128 nA
     - about 0.8 of the time a run (a tt threshold run 28.7 against 36 s)
   * - rect at a 100 ps step instead of 50 ps
     - the mean moved by at most 0.0002 and the peak by 0.0008 (ff_hot at
       100 mV, tt at 20 mV)
     - about a third of each rect run
   * - thresh at two nominal a microsecond instead of one
     - over all 120 sampled runs the figure moved by -0.34 to +0.48 mV,
       inside the 0.6 mV of the ramp correction; 3,354 s of user time for
       the 120 runs (``signoff sim ... thresh --samples 20 --at code=0,4``)
     - about a quarter of the threshold runs
   * - the share bench's sweep in 20 mV steps instead of 5 mV
     - the same 60 sums to five places (0.836 to 0.901)
     - 267 s of user time for its 63 runs

The hyst bench was also tried at two nominal a microsecond. It moved the
hysteresis at code 0 from 2.39 to 2.09 dB at tt and code 7's assert by
1.8 mV, more than the ramp correction holds, so it stays at one nominal a
microsecond.

The CI run at 606d74d
~~~~~~~~~~~~~~~~~~~~~

``.ci/run`` on a clean clone of commit 606d74d, on 2026-12-26, on the 8-core
machine with nothing else simulating, under ``/usr/bin/time -v`` with every
variable cleared but PATH, PDK_ROOT, FLOW_HOME and PYENV_ROOT (which the
machine's python3 shim reads), HOME a new empty folder and CI=true: exit 0,
pytest 220 passed, ``make rules`` with no violation (LU.b worst 17.05 um,
wide-metal margin 0.06 um), the macro's configuration SIGNOFF PASS with all
33 rows and its three faults caught, the core's configuration SIGNOFF OPEN
on its two tool rows with DRC, LVS, extraction and its layout fault passed.
It took 21.4 minutes of wall time (1279 s for ``make test`` by the script's
own clock) and 8,341 s of CPU (8,268 s user, 73 s system), 2.32 CPU hours,
under the 2.5-hour aim; on 2 cores that is about 70 minutes. The wall time
of each bench's runs, summed from the run folders' file times:

.. list-table::
   :header-rows: 1
   :widths: 30 14 20

   * - Bench
     - Runs
     - Wall time summed
   * - thresh (codes 0 and 4, 20 samples a corner)
     - 120
     - 3557 s
   * - hyst
     - 14
     - 1054 s
   * - release
     - 60
     - 889 s
   * - model
     - 3
     - 623 s
   * - rect
     - 16
     - 593 s
   * - burst, wake
     - 6, 3
     - 311 s, 298 s
   * - share
     - 63
     - 246 s
   * - idd, ipd, flow, pm, dc, tap, rtl
     - 1, 1, 1, 6, 1, 3, 1
     - 119, 68, 72, 67, 10, 4 and 1 s

The macro's spec check took 1002 s of wall time and its faults 12 s; the
core's spec check 110 s. Its figures are those in the README's results and
the datasheet.

A second clean-clone run of ``.ci/run``, at commit f16a93b (documents,
plots, one design note and the Makefile's plot targets changed against
606d74d), on 2026-12-26 under the same conditions: exit 0, pytest 220
passed, the same figures for every row to the last printed digit
(values.csv of both runs compared), the macro SIGNOFF PASS, the core SIGNOFF
OPEN on its tool rows. It took 24.3 minutes of wall time (1454 s for ``make
test``) and 9,466 s of CPU (9,384 s user, 82 s system), 2.63 CPU hours,
over the 2.5-hour aim and under the 3-hour cap. Every bench's summed wall
time was 3 to 25% longer than in the run at 606d74d (thresh 3966 against
3557 s, hyst 1215 against 1054 s, release 1077 against 889 s), with the
same runs and figures, so the shared machine was slower; nothing else of
this project ran beside it. The same work has thus measured 2.32 and 2.63
CPU hours: under the 3-hour cap both times, but the 2.5-hour aim is not
held with margin.

A third clean-clone run, at commit adb0f74 (the six transient benches take
their solver options from one include, benches/solver.inc, with the same
option line; the pending list and documents changed), on 2026-12-26 under
the same conditions: exit 0, pytest 220 passed, every figure of both
configurations the same as at 606d74d to the last printed digit (values.csv
compared), the macro SIGNOFF PASS with its three faults caught, the core
SIGNOFF OPEN on its two tool rows with its layout fault caught. It took
23.0 minutes of wall time (1377 s for ``make test``) and 9,058 s of CPU
(8,977 s user, 81 s system), 2.52 CPU hours, under the 3-hour cap; on 2
cores about 76 minutes. Over the three runs the same work took 2.32, 2.63
and 2.52 CPU hours.

The first wake after power-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The powerup bench was run on the landed comparator and on the one with its
cascode bias parked in power-down, each with ``signoff sim`` at tt, ss_cold
and ff_hot and at crossings at slow and fast process, at codes 0 and 4 with
no input and with 100 mV, on 2026-12-26 on the extracted core with no
mismatch. The crossings were run from a configuration outside the project
that adds them to the macro's, with the corner settings of
crossings/ocadet.toml and slow process at 3.6 V and -40 C (high R and C,
vddl 1.08 V). ss_low_rc and ff_high_rc were run afterwards from
crossings/ocadet.toml on its two rows. A false assert is a rise of the flag
from the start of the ramp to 3 us after en.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Corner
     - Landed comparator: code 0 and 4 with no input
     - Parked vcas: false asserts; valid at code 4
   * - tt
     - flag rises at 407 and 405 ns
     - none; 445.9 ns
   * - ss_cold
     - 439 and 468 ns
     - none; 479.4 ns
   * - ff_hot
     - 374 and 368 ns
     - none; 410.3 ns
   * - slow, 3.6 V, -40 C
     - 463 and 490 ns
     - none; 500.5 ns
   * - slow, 3.0 V, 85 C (ss_hot)
     - 505 and 497 ns
     - none; 517.1 ns
   * - fast, 3.6 V, -40 C (ff_cold_high)
     - not run
     - none; 379.1 ns
   * - fast, 3.0 V, 85 C (ff_hot_low)
     - not run
     - none; 394.1 ns
   * - ss_low_rc, ff_high_rc
     - not run
     - none; 408.6 and 485.8 ns

On the landed comparator the flag rose at the same moment with and without
the input, so the valid times it printed at code 4 (368 to 497 ns) were the
false assert. The design note on the first wake gives the cause, the
attempt with vcas parked at vdd and the levels at ``ready``.


The CI run at b0069f2
~~~~~~~~~~~~~~~~~~~~~

``.ci/run`` on a clean clone of commit b0069f2 (the powerup bench and its
two rows, and the comparator's power-down switch on vcas), on 2026-12-26, on
the 8-core machine with nothing else simulating, under ``/usr/bin/time -v``
with every variable cleared but PATH, PDK_ROOT, FLOW_HOME and PYENV_ROOT,
HOME a new empty folder and CI=true: exit 0, pytest 224 passed, ``make
rules`` with no violation (LU.b worst 17.05 um, wide-metal margin 0.06 um),
the macro's configuration SIGNOFF PASS with all 35 rows and its three faults
caught, the core's configuration SIGNOFF OPEN on its two tool rows with DRC,
LVS, extraction and its layout fault passed. It took 19.8 minutes of wall
time (1186 s for ``make test`` by the script's own clock) and 7,803 s of CPU
(7,733 s user, 70 s system), 2.17 CPU hours, under the 3-hour cap; on 2
cores about 65 minutes. The powerup bench's six runs took 358 s of wall
time summed from their folders' file times, against 3155 s for the 120
threshold runs, 986 s for hyst and 265 s for the three wake runs.

Every row run without mismatch gave the figure that the README and the
datasheet printed for the run at 606d74d, to the digits printed there, but
for five. wakeup_valid gave 543.9, 643.9 and 414.2 ns against 543.8, 639.0
and 410.7 ns, and idd_powerdown 138 nA against 128 nA at ff_hot; the switch
holds vcas at vref in power-down, and where the added 10 nA flows was not
traced. rectifier_peak_100mv gave 1.073 and 1.041 at tt and ss_cold against
1.074 and 1.040, handover_time 5.00 and 4.71 ns against 4.99 and 4.70 ns,
and burst_deassert_code0 210.7 ns at ss_cold against 210.6 ns. The rect bench on the landed comparator (a worktree at feb3643,
``signoff sim signoff/ocadet.toml rect --corner tt,ss_cold --at fin=50e6
--at apk=0.1``, 2026-12-26) gave peaks of 1.0736 and 1.0404 and handover
times of 4.99 and 4.70 ns, against 1.07338 and 1.04068 and 4.998 and 4.71 ns
now, so the switch, which is off while the macro runs, moves them in the
fourth digit. The sampled rows changed because the switch sits ahead of the
comparator's input pair in the netlist, so every sample draws new
mismatches (error budget): threshold_code4 45.1 to 53.4, 45.7 to 54.2 and
42.9 to 51.1 mV, release_margin_code0 at worst 1.92, 1.47 and 1.59 mV, and
threshold_code0 14.8 mV at worst at ff_hot, below its window, which
signoff/pending lists. shares_sum, whose bench has no comparator, gave the same figures.

A second clean-clone run, at commit b9fea83 (one constant for the no-input
window in measure.py, the rows that other measurements miss added to
signoff/pending, and documents), on 2026-12-26 under the same conditions:
exit 0, pytest 224 passed, every figure of both configurations the same as
at b0069f2 (values.csv compared), the macro SIGNOFF PASS with all 35 rows
and its three faults caught, the core SIGNOFF OPEN on its two tool rows with
its layout fault caught. It took 19.1 minutes of wall time (1145 s for
``make test``) and 7,496 s of CPU (7,431 s user, 65 s system), 2.08 CPU
hours, under the 3-hour cap; on 2 cores about 63 minutes.


The loop through x at rest
~~~~~~~~~~~~~~~~~~~~~~~~~~

The pm bench takes the loop gain through x by Middlebrook's voltage and
current injection, in four copies of the loaded core: broken where x feeds
both conveyors' sense pins (the joint break), and at the sense pin of the
conveyor that holds x alone, with the other conveyor's loop closed, each at
+vdpk and -vdpk. The measurement combines the two ratios of each break as
T = (Tv Ti - 1) / (Tv + Ti + 2) and takes the worst margin of the breaks. At
vdpk = 0 both conveyors hold x and the holder break has a loop gain near one
at every frequency, so only the joint breaks are read there. The bench used
to break the winner's sense pin alone and read voltage injection only, which
reads high here: at plus and minus 100 mV at tt it gave 68.1 deg (CI run at
b9fea83) where both injections at the same break give 59.9 deg. Its earlier figures for pm_conveyor and pm_conveyor_small are
withdrawn.

On the landed conveyor (RZ 3.36 kohm, CC 0.80 pF) the new bench gave, at tt,
ss_cold and ff_hot (``signoff sim signoff/ocadet.toml pm --corner
tt,ss_cold,ff_hot --at vdpk=0,0.02,0.1`` in a copy of the tree, 2026-12-26,
extracted core):

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - vdpk
     - Landed conveyor
     - Conveyor in the cells (2.43 kohm, 0.87 pF)
   * - 0 (pm_conveyor_rest)
     - 27.8, 17.4, 44.8 deg at 360, 404, 304 MHz
     - 81.4, 74.5, 81.5 deg
   * - 0.02 (pm_conveyor_small)
     - 65.2, 39.3, 62.6 deg (ss_cold: joint break)
     - 67.0, 74.5, 60.3 deg (ff_hot: holder break)
   * - 0.1 (pm_conveyor)
     - 59.9, 58.2, 60.6 deg (holder break)
     - 70.2, 74.6, 64.0 deg (holder break)

The right-hand column is the CI run below. The design note on the rest loop
gives the cause, a plateau of the loop gain above the Miller zero that two
conveyors in parallel lift through one, and the sweep of RZ and CC, with
the 20 mV mean beside each margin, from which the cells' pair was chosen.


The CI run at feb89a0
~~~~~~~~~~~~~~~~~~~~~

``.ci/run`` on a clean clone of commit feb89a0 (the pm bench by
Middlebrook's injection with pm_conveyor_rest, and the Miller pair of
2.43 kohm and 0.87 pF), on 2026-12-26, on the 8-core machine with nothing
else simulating, under ``/usr/bin/time -v`` with every variable cleared but
PATH, PDK_ROOT, FLOW_HOME and PYENV_ROOT, HOME a new empty folder and
CI=true: exit 0, pytest 227 passed, ``make rules`` with no violation (LU.b
worst 17.05 um, wide-metal margin 0.06 um), the macro's configuration
SIGNOFF PASS with all 36 rows and its three faults caught, the core's
configuration SIGNOFF OPEN on its two tool rows with DRC, LVS, extraction
and its layout fault passed. It took 21.5 minutes of wall time (1287 s for
``make test`` by the script's own clock) and 8,596 s of CPU (8,526 s user,
70 s system), 2.39 CPU hours, under the 3-hour cap; on 2 cores about
72 minutes. Against the run at b9fea83 the CPU grew by 1,100 s.
Summed from the run folders' file times, the pm bench took 423 s of wall
time against 50 s (nine runs of four loaded cores, each with two AC
analyses), the 120 threshold runs 3435 s against 2925 s and hyst 1034 s
against 962 s; why the threshold runs slowed on this conveyor was not
traced.

Every figure of the macro's configuration is the same, to the last printed
digit, as in a ``signoff run signoff/ocadet.toml`` of a copy of the tree with
this conveyor made before the hyst bench took 1000 operating-point
iterations, except hysteresis at ss_cold, code 7, which found no operating
point there and now gives 2.91 dB (values.csv compared). The README and the
datasheet give this run's figures.


The CI run at 8ce86bb
~~~~~~~~~~~~~~~~~~~~~

``.ci/run`` on a clean clone of commit 8ce86bb (the rows rest_level,
assert_code0_cold_high and hysteresis_code0_cold_high, and documents), on
2026-12-26 under the same conditions as the run at feb89a0: exit 0, pytest
227 passed, ``make rules`` with no violation, the macro's configuration
SIGNOFF OPEN with 36 of its 39 rows passed, the three new rows open on
signoff/pending, and its three faults caught, the core's configuration
SIGNOFF OPEN on its two tool rows with DRC, LVS, extraction and its layout
fault passed. It took 22.3 minutes of wall time (1336 s for ``make test``)
and 8,896 s of CPU (8,821 s user, 74 s system), 2.47 CPU hours, under the
3-hour cap; on 2 cores about 74 minutes. Every figure of the run at feb89a0
came out the same (values.csv compared). The new rows gave x at rest 2.76,
7.89, -0.77 and 1.21 mV at slow process and 4.74, 10.14, 0.17 and 2.21 mV
at fast process (3.0 and 3.6 V at -40 C, then at 85 C), and code 0 at slow
process, 3.6 V and -40 C an assert of 15.30 mV and a deassert of 6.37 mV
(7.61 dB); at fast process, 3.6 V and -40 C the hyst bench gave no figure.


The CI runs at 92e6395
~~~~~~~~~~~~~~~~~~~~~~

Two clean-clone runs of ``.ci/run`` at commit 92e6395 (the pm bench's
breaks written as one loop, the pending items measured again, and
documents), on 2026-12-26 under the same conditions as the run at feb89a0.
Both gave exit 0, pytest 227 passed, ``make rules`` with no violation, the
macro's configuration SIGNOFF OPEN with 36 of 39 rows passed (the three
open rows on signoff/pending) and its three faults caught, the core's
configuration SIGNOFF OPEN on its two tool rows with DRC, LVS, extraction
and its layout fault passed, and every figure of the run at 8ce86bb
(values.csv compared).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Run
     - Wall time
     - CPU (user plus system)
     - Note
   * - first
     - 28.5 min (1708 s for ``make test``)
     - 11,532 s (11,442 s user, 91 s system), 3.20 CPU hours
     - over the 3-hour cap; every bench's runs took 30 to 45% longer than
       at 8ce86bb, those of unchanged benches (thresh, release, idd, rtl,
       flow) as much as the others, with the same figures, so the machine
       ran slower; the cause was not traced
   * - second, started as the first ended
     - 23.0 min (1375 s for ``make test``)
     - 9,182 s (9,108 s user, 74 s system), 2.55 CPU hours
     - under the cap; on 2 cores about 77 minutes; steal time 0 to 4.7% in
       five one-minute samples of /proc/stat at its start

The second run is the one of record. The first shows that on this machine
the CI's CPU can move by a third from run to run with the same work, so the
0.45 CPU hours left under the cap are not a safe margin.

The CI run at f7b672e
~~~~~~~~~~~~~~~~~~~~~

One clean-clone run of ``.ci/run`` at commit f7b672e (the comparator's base
at 1.26 um with the taps set again, the fixture's iref at 10.00 uA, the row
assert_code0_hot_low and the steady bench), on 2026-12-26 under the same
conditions as the runs at 92e6395, with three steady runs of ``make
steady`` still sharing the machine for its first ten minutes. It gave exit
0, pytest 233 passed, ``make rules`` with no violation, the macro's
configuration SIGNOFF OPEN with 35 of 40 rows passed (the five open rows,
idd_active, rest_level, assert_code0_cold_high, hysteresis_code0_cold_high
and assert_code0_hot_low, on signoff/pending) and its three faults caught,
and the core's configuration SIGNOFF OPEN on its two tool rows with DRC,
LVS, extraction and its layout fault passed. Its wall time was 22.8 min
(1367 s for ``make test``) and its CPU 9,146 s (9,073 s user, 73 s
system), 2.54 CPU hours, about 76 minutes on 2 cores. The steady bench's
runs are not part of it.

The CI run at a895a1b
~~~~~~~~~~~~~~~~~~~~~

One clean-clone run of ``.ci/run`` at commit a895a1b (the steady bench's
fine staircase 6% short, and documents), on 2026-12-26 with nothing else
running: exit 0, pytest 233 passed, ``make rules`` with no violation, the
macro's configuration SIGNOFF OPEN with the same 35 of 40 rows passed and
the same five open rows on signoff/pending, its three faults caught, and the
core's configuration SIGNOFF OPEN on its two tool rows with DRC, LVS,
extraction and its layout fault passed. Every figure of values.csv equals
that of the run at f7b672e. Its wall time was 23.2 min (1387 s for ``make
test``) and its CPU 9,139 s (9,065 s user, 74 s system), 2.54 CPU hours,
about 76 minutes on 2 cores. The commit after it changes two comments only.

The CI run at 8d6329c
~~~~~~~~~~~~~~~~~~~~~

One clean-clone run of ``.ci/run`` at commit 8d6329c (the conveyors' tails
and fold tops at 187.5 uA and the gk limiter at 15.3 um, design note on the
active current), on 2026-12-27, with the last blocks of ``make crossings``
sharing the machine for about its first six minutes: exit 0, pytest 235
passed, ``make rules`` with no violation, the macro's configuration SIGNOFF
OPEN with 36 of 40 rows passed (the four open rows, rest_level,
assert_code0_cold_high, hysteresis_code0_cold_high and assert_code0_hot_low,
on signoff/pending; idd_active is met at 2.404 mA) and its three faults
caught, and the core's configuration SIGNOFF OPEN on its two tool rows with
DRC, LVS, extraction and its layout fault passed. Its wall time was 24.4 min
(1463 s for ``make test``) and its CPU 9,926 s (9,842 s user, 84 s system),
2.76 CPU hours, about 83 minutes on 2 cores.

Two runs before it on the same day failed. The one at d754aff stopped the
hyst bench at ss_cold, code 7 without a figure, because every stepping
method failed at its operating point and the transient op left the
reference fixture's amplifier at -349 V, and the model's DC sweep at tt
landed its first point with x at -1.38 V, so the handover fit found no
charge. The hyst bench now seeds that amplifier node, the model's core deck
has 1 Tohm from every node as the dc bench does, and the model refuses a DC
point more than 50 mV from \|vd\|. An earlier run, on a commit with the
limiter at 15 um that was amended before landing, still listed idd_active in
signoff/pending, which signoff fails once the row is met.

The CI run at 6b8b095
~~~~~~~~~~~~~~~~~~~~~

One clean-clone run of ``.ci/run`` at commit 6b8b095 (documents, plots,
signoff/pending and the code plot's folders after the run at 8d6329c), on
2026-12-27 with nothing else running: exit 0, pytest 235 passed, ``make
rules`` with no violation, the macro's configuration SIGNOFF OPEN with the
same 36 of 40 rows passed and the same four open rows on signoff/pending,
its three faults caught, and the core's configuration SIGNOFF OPEN on its
two tool rows with DRC, LVS, extraction and its layout fault passed. Every
figure of values.csv equals that of the run at 8d6329c. Its wall time was
21.5 min (1291 s for ``make test``) and its CPU 8,693 s (8,625 s user, 68 s
system), 2.41 CPU hours, about 73 minutes on 2 cores.

The CI run at 7fe3fc9
~~~~~~~~~~~~~~~~~~~~~

One clean-clone run of ``.ci/run`` at commit 7fe3fc9 (the model's DC-point
check now calls the dc bench's own error measure), on 2026-12-27 with
nothing else running, under ``/usr/bin/time -v``: exit 0, pytest 235
passed, ``make rules`` with no violation, the macro's configuration SIGNOFF
OPEN with the same 36 of 40 rows passed and the same four open rows on
signoff/pending, its three faults caught, and the core's configuration
SIGNOFF OPEN on its two tool rows with DRC, LVS, extraction and its layout
fault passed. Every figure of values.csv equals that of the runs at 8d6329c
and 6b8b095. Its wall time was 23.1 min (1384 s for ``make test``) and its
CPU 9,220 s (9,146 s user, 74 s system), 2.56 CPU hours, about 77 minutes
on 2 cores.

