Verification
============

Every figure of the specification is made by a plain ngspice testbench under
benches/ and judged by ``signoff``, which runs the benches at the corners of
signoff/ocadet.limits.toml and compares each printed figure with its limit.
What ngspice's ``meas`` cannot make (mean rectified level, handover time,
ramp crossings, burst timing, phase margin) is computed by ocadet/measure.py
as the bench's post script. Its tests are in tests/test_measure.py.

Every bench drives the whole macro, or the part named below, through the
same fixtures (benches/fixture.inc): the input through 50 ohm a side at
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
     - vd held at -200 mV for 1 us, then a ramp to +200 mV over 8 us
     - max_err_mv, offset_mv
   * - rect
     - a sine of peak ``apk`` (100 mV unless set) at ``fin``, 400 ns
     - mean_ratio, handover_ns, delay_ns
   * - thresh
     - 50 MHz at the code's amplitude, ramped from 0.7 to 1.3 of nominal
       over 4 us, stopped after the assert
     - assert_mv
   * - hyst
     - 50 MHz, 0.4 to 1.3 of nominal and back at the same slope, stopped
       after the deassert
     - assert_mv, deassert_mv, hyst_db
   * - burst
     - 1 us quiet, 2 us of 100 mV peak at 50 MHz, 2 us quiet
     - t_assert_ns, t_deassert_ns
   * - wake
     - en rises with 100 mV at code 4, falls, and rises again with no input
       at code 0
     - t_valid_ns, false_asserts
   * - idd, ipd
     - running with 100 mV at the input; power-down entered from the
       running state
     - active_ma, pd_na
   * - pm
     - loop broken at the sense gate of the conveyor holding x, vd of plus
       and minus 100 mV
     - pm_deg
   * - offset_rect
     - the loaded rectifier core at vd of plus and minus 50 mV (DC)
     - offset_a_mv, offset_b_mv, offset_mean_mv
   * - offset_cmp
     - the comparator alone, avg ramped 20 mV past a fixed tap and back
     - offset_mv, hysteresis_mv

The two offset benches carry no rows. ``make sigma`` runs each of them over
20 fixed-seed mismatch samples at typical, and the error budget records the
result.

Planted faults
--------------

tests/faults/swap_y1_y2.patch crosses Y1 and Y2 of conveyor A, a wiring slip
that leaves both conveyors computing vref - vd. It is aimed at dc_transfer.

In the CI run of 2026-12-25, signoff applied the patch to a copy and ran
the dc bench at tt. The worst error of the transfer rose from 2.76 mV to
396.6 mV against the 4 mV limit, so the fault was caught.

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
running (CI run of 2026-12-25, timed with ``/usr/bin/time``). Of this,
``signoff run signoff/ocadet.toml`` took 2112 s for its rows and 11 s for
the planted fault, ``signoff run signoff/rectifier.toml`` took 166 s, and
the package install and pytest took the rest. A second run on a clean
clone later the same day gave the same figures in 2352 s (39.2 minutes).
The aim of 30 minutes is missed by 8 to 9 minutes. The plan estimated 25 s of CPU per simulated
microsecond, and the ss_cold run above took about 60 s, so the sampled
threshold runs and the hysteresis runs cost more than twice the budget.
Both benches already stop at their last edge, so shorter ramps or a
coarser time step away from the edges are the first places to win the
time back.
