Design review
=============

The review of the plan found the faults below before any circuit was drawn,
by working concrete cases through the plan, the specification and the kit's
model files; no simulation was run for it. Each finding was then fixed in the
plan. The table gives the failing case, its severity, the fix, and the bench
or row that now covers it. A second reading of the plan and the specification
added the two code cases at the end. Every figure in the status column names
the run that made it; all of them come from the schematic at the typical
corner unless the column says otherwise.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - 1
     - A fixed comparator hysteresis of 8.6 mV gives 9.8 dB at code 0 and
       0.8 dB at code 7, so the hysteresis row fails at five codes. At code 0
       the deassert level falls to about 4 mV at avg, close to the no-input
       level set by the larger conveyor offset, so some parts never deassert
       after the signal is lost.
     - serious
     - The cross-coupled load is split into legs that the code selects, so
       the hysteresis scales with the threshold. The legs are sized from the
       measured transfer for about 3 dB, and the taps sit at
       G_n (2/pi) A_n - Vh_n/2, but never below the no-input floor plus
       Vh_n/2.
     - The hysteresis row (hyst bench at codes 0, 4 and 7, every corner), the
       project rows for the other codes, and burst_deassert_code0 (a burst at
       code 0, then no input). In the CI run at 51a036b (extracted core),
       code 4 gives 2.27, 2.14 and 2.38 dB and code 7 gives 2.79, 2.70 and
       3.02 dB at tt, ss_cold and ff_hot. Code 0 gives no assert at tt and
       ss_cold and 0.79 dB at ff_hot, because its tap
       sits on the no-input floor, so the row is open. After a burst at
       code 0 the flag falls 152.2, 155.7 and 149.9 ns after the input
       stops (same run), so the deassert case is met.
   * - 2
     - The losing conveyor must integrate its error up to the full sink
       current before x turns. With a clamp just past turn-off the handover
       takes 1.35 ns at 100 mV, which costs 9% of the mean at 50 MHz.
     - serious
     - A keep-alive clamp from a replica of the sink bias holds the loser at a
       set fraction of the sink current, and the X stage works near moderate
       inversion.
     - rectifier_50m and rectifier_100m rows, and the handover_time row, which
       prints the handover from the rect bench at every corner including
       ss_cold. The handover still reads the bench's 5 ns ceiling at
       every corner, but with the keep-alive sensed as a current (finding
       12) the mean at 100 mV is 0.984, 0.909 and 1.049 at tt, ss_cold and
       ff_hot, so rectifier_50m is met (CI run at 51a036b, extracted
       core). rectifier_100m stays a missed stretch row.
   * - 3
     - In power-down the X-stage gates keep their running charge, so at
       ff_hot the holding X stage drives tens of uA from x through the
       averager into the vref clamp.
     - serious
     - Each X-stage gate and the keep-alive clamp get a switch to vdd, and the
       sink gates go to vss.
     - idd_powerdown row, with the ipd bench entering power-down from a
       running state with the input present. Met with 103 nA at ff_hot
       (CI run at 51a036b, extracted core).
   * - 4
     - A threshold ramp that returns only to 35 mV never deasserts at the fast
       corner or in a quarter of the mismatch samples, so both detection rows
       fail as checks that cannot run.
     - serious
     - The sampled thresh bench ramps up only and stops after the assert. A
       separate hyst bench ramps up to the assert and back down at the same
       rate, and stops after the deassert. A missing crossing fails only its own figure.
     - threshold_code4 and hysteresis rows, and the measurement tests with a
       missing crossing (tests/test_measure.py). In place. At code 0 the hyst ramp
       ends without an assert at tt and ss_cold, and only those figures
       fail (CI run at 51a036b).
   * - 5
     - losctl raised valid 160 cycles after en, which is 1.029 us, after the
       1 us limit.
     - serious
     - valid rises 128 cycles (823 ns) after en.
     - losctl counts 128 cycles, and the logic bench's valid_timing check
       fails on any other count or a valid later than 1 us. Met, with no
       failure (rtl bench, CI run at 51a036b, RTL in Icarus).
   * - 6
     - The threshold budget did not add up, the ripple line was missing, and
       the per-instance length mismatch raises the conveyor sigma.
     - serious
     - Random terms add as a root sum of squares at 3 sigma, systematic terms
       linearly, with a ripple line. Devices are split into four or more
       instances, and both sigmas are measured early.
     - threshold_code4 row (20 samples, every corner) and the error budget
       with the sigmas of ``make sigma``. With the new conveyor, the sigma of
       the conveyors' mean offset is 2.05 mV (make sigma, extracted core)
       against the budget's 1.0 mV, and the comparator's 0.588 mV. The
       samples still land inside the window: 43.4 to 56.0, 48.9 to 62.1 and
       38.1 to 49.8 mV at tt, ss_cold and ff_hot (CI run at 51a036b), so the row is met with little margin at ss_cold and
       ff_hot.
   * - 7
     - Changing code 3 to 4 while running can pass the tree through code 0
       during the level shifters' skew and leave the comparator latched.
     - minor
     - The code changes only in power-down, or through losctl, which holds en
       low for at least 200 ns.
     - The logic bench changes the code through losctl and fails if en is low
       for fewer than 32 cycles or code_out moves with en high. Met, with no
       failure (rtl bench, CI run at 51a036b, RTL in Icarus).
   * - 8
     - The CI estimate counted only the sampled threshold runs and came to
       about 40 minutes with everything else.
     - minor
     - Short split ramps stopped after their crossing, faults aimed at the
       short dc bench, and one ss_cold threshold run timed.
     - The timing in the verification notes, where both figures are
       recorded. The CI run at 51a036b took 19.1 minutes on 8 cores, inside
       the 30-minute aim.

Cases on the code pins
----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 34 32

   * - #
     - Failing case
     - Fix
     - Covered by, and status
   * - 9
     - Only codes 0, 4 and 7 were ever run, and those three do not change when
       code[0] and code[1] are swapped. A swapped bit, or a wrong tap or
       hysteresis leg at codes 1, 2, 3, 5 or 6, would pass every row.
     - The hyst bench runs at all eight codes at typical. Project rows hold
       each code's assert amplitude within 25% of its nominal and its
       hysteresis within 1.5 to 4 dB.
     - Rows assert_code0 to assert_code7 and hysteresis_other_codes.
       Run at tt (CI run at 51a036b, extracted core).
       Codes 2 to 7 assert at 36.1, 40.6, 50.3, 75.9, 111.7 and 162.6 mV, so
       their assert rows are met. Code 1 asserts at 34.8 mV and code 0 not
       at all, and codes 1 and 2 give 1.06 and 1.41 dB, which keeps those
       rows open (the taps of codes 0 and 1 sit on the no-input floor). From
       these figures, a swap of code[0] and code[1] would put code 5 at
       111.7 mV and code 6 at 75.9 mV, both outside their windows. No patch
       of that swap has been run.
   * - 10
     - A code change through losctl drops en for 200 ns. If valid follows the
       user's enable, sd falls meanwhile and reports a loss of signal that
       never happened. If sd is frozen instead, it can be stale when valid
       returns.
     - valid falls in the cycle in which losctl lowers en, for any reason.
       sd holds while valid is low and is loaded from the synchronised flag
       in the cycle in which valid rises.
     - The logic bench changes the code under 100 mV with the input above
       both codes (sd must stay high while valid is high) and across the
       input level in both directions (sd must take the new value as valid
       rises). Met, with no failure (rtl bench, CI run at 51a036b,
       RTL in Icarus).

Findings on the first cut, the corners and the drawn core
---------------------------------------------------------

The first cut was read cell by cell and its rect and pm benches run again at
tt, and the plan for the corners, the drawn core and the model was read
against it. The fixes below are in the circuit and the benches; the status
column names the run behind each figure. "Extracted" means the macro with the
rectifier core from its extracted layout, "schematic" the core's schematic,
and "hand-run" the loaded-core decks recorded in the design note on the
conveyor at speed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - 11
     - The conveyor holding x crossed unity at 131 MHz with 32 degrees, and
       x swung as a 100 MHz sine instead of following the rectified input.
       The mirror's gate node of eight 24u/4u devices, a cascoded diode,
       carried 2.3 pF inside the loop.
     - serious
     - A pole list from the operating point (design note on the conveyor at
       speed), a plain diode mirror of 12u/2u devices, a Miller pair
       (finding 38), and narrower sink cascodes on x.
     - pm_conveyor (plus and minus 100 mV) and pm_conveyor_small (plus and
       minus 20 mV) at every corner, by Middlebrook's injection; figures in
       the verification notes.
   * - 12
     - The keep-alive fixed the loser's gate voltage, so the loser's X stage
       carried 2% of the sink and the new winner's gate had to swing 0.3 V
       at every crossing.
     - serious
     - Each conveyor senses a replica of its X stage against 30 uA and
       clamps its own gate only when the replica falls below it. The loser
       carries 34% of the sink at tt, 28% at ss_cold and 37% at ff_hot
       (operating point at plus 100 mV, schematic).
     - rectifier_50m, met on the extracted core at 0.984, 0.909 and 1.049
       (signoff sim ... rect, out build/rect_x). The handover row still
       reads the bench's 5 ns ceiling and stays a stretch row; the design
       note shows why the gate charge keeps it above 0.6 ns.
   * - 13
     - Phase margin bought with a larger Miller pair slows the handover, so a
       design tuned to the pm row alone loses the rectifier row.
     - serious
     - The pm and rect benches are judged in the same runs. The committed
       Miller pair was chosen from a sweep that printed both (design note
       on the rest loop).
     - pm_conveyor and rectifier_50m in the same CI run. Figures as in
       findings 11 and 12.
   * - 14
     - With the first cut's gain of 0.22 to 0.29 at 20 to 50 mV, the taps of
       codes 0 to 4 sat on the no-input floor.
     - serious
     - The taps were set once from the extracted core's transfer at tt
       (cells/ladder.py). The gain is 0.87 at 50 mV, 0.79 at 40 mV and
       0.59 at 32 mV, so codes 3 to 7 come from the transfer. Below about
       30 mV the rectifier does not rectify at 50 MHz (0.07 at 20 mV), so
       codes 0 and 1, and code 2 under the floor, still sit on it.
     - assert_code0 to assert_code7 and the hysteresis rows at tt; see the
       results table in the README for the CI figures. Since the third
       conveyor (findings 31 to 36) every code's tap comes from the
       transfer, and rectifier_20mv is met (0.844, 0.838 and 0.932, CI run
       at 606d74d, extracted core).
   * - 15
     - CI took 38 minutes on 8 cores; on a 2-core machine the same CPU would
       run past the 120-minute limit.
     - serious
     - The ramp benches hold their start only as long as the fixtures need,
       ramp at one nominal a microsecond, and correct the averager's and the
       comparator's lag; the burst's quiet spans are shorter; the DC
       transfer is a DC sweep of the loaded core.
     - The CPU and wall time of .ci/run, with a line a bench, in the
       verification notes. The CI run at 51a036b took 6733 s of CPU
       (1.87 hours, about 56 minutes on 2 cores) and 19.1 minutes of wall
       time on 8 cores, with the model, the flow and four faults.
   * - 16
     - The 3-hour cap could not be met with the ramp benches as they were.
     - serious
     - As finding 15, with no row, corner or sample dropped, and coarser
       maximum steps where the figures have room (rect, wake, release, burst
       and ipd), each checked against its marginal figures.
     - As finding 15: 1.87 CPU hours against the 2.5-hour aim and the
       3-hour cap.
   * - 17
     - Once the core is drawn, a fault patched into cells/rectifier.spice or
       cells/ddcc.spice no longer reaches a run.
     - serious
     - The circuit fault moved to the bias tree, which stays schematic: the
       sink's power-down switch driven by en instead of enb
       (tests/faults/sink_switch_en.patch). The layout fault rebuilds the
       GDS in its build key.
     - Both [[fault]] entries, caught in the CI run at 51a036b (dc_transfer
       1650 mV, and LVS). By hand, the patched copy gave
       a DC error of 1650 mV against 4 mV (signoff sim ... dc at tt,
       schematic bias, 2026-12-25).
   * - 18
     - The current table left out the fold's top currents, so the first cut
       had only 0.11 mA left for speed.
     - serious
     - The sink stays near 0.63 mA and the tops and tails are unchanged; the
       keep-alive costs 60 uA. The design note shows the trade.
     - idd_active: 2.485 mA at tt against 2.5 mA (CI run at 51a036b,
       extracted core), and 2.43 mA with the schematic core (signoff sim of
       the idd bench, 2026-12-25).
   * - 19
     - The no-input floor used the sigma of the two conveyors' mean, while
       with no input x rests on the larger of the two offsets.
     - serious
     - cells/ladder.py takes the 3-sigma level of the larger of two draws of
       one conveyor's offset plus the comparator's, 9.14 mV for a
       2.79 mV conveyor sigma, over a no-input level of 0.95 mV at tt.
     - release_margin_code0, sampled 20 times at every corner: the
       comparator's falling trip at code 0 less avg at rest with no input.
   * - 20
     - The crossings left out slow and hot, the likely worst case for the
       conveyor's speed.
     - serious
     - The crossings run includes ss at 3.0 V and 85 C with high R and C,
       and the rect and pm benches run there.
     - make crossings, recorded in the verification notes.

Findings on the second design point
-----------------------------------

The landed second design point was run again on a clean clone, its rect
bench swept in amplitude and frequency with x plotted against \|vd\|, and the
plan's section on the handover charge read against the landed cells.
Findings 21 to 25 come from those runs, 26 to 30 from the reading. The
third design point is not built yet, so several fixes below are attempts,
recorded in the design note on the handover charge, and the rows that guard
them stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - 21
     - At 20 mV the mean falls from about 1.0 at 5 MHz to 0.77 at 30 MHz
       and 0.074 at 50 MHz, because the handover charge on the X-stage
       gates cannot be delivered before the input's peak, so codes 0 and 1
       never assert at 50 MHz.
     - serious
     - Not fixed yet. The charge (about 100 fC a gate, 65 fC of it in the
       Miller pair) and pair 1's gm (0.70 mS) are listed in the design note,
       and nine conveyors on the third design point were run on the
       schematic. Setting the keep-alive share near 0.45 by ratio finishes
       the handover at 20 mV, and with the winner's gk held to a level that
       follows the clamp (attempt 6) the mean at 20 mV is 0.815, 0.832 and
       0.878 at the three corners with the 100 mV mean inside its row. It
       is not drawn yet.
     - rectifier_20mv at every corner: 0.844, 0.838 and 0.932 with attempt
       6 drawn (CI run at 606d74d, extracted core), against 0.074, -0.012
       and 0.176 before; ``make bandwidth`` fits r 0.39 at 20 mV, 50 MHz
       (0.72 before). The slow-hot crossing still gives 0.546 (pending).
   * - 22
     - At 100 mV x lags \|vd\| by about 3 ns and then overshoots to 1.48 times
       the peak, so the rectifier row is met by an overshoot returning a
       lag, and it moves with every change of damping.
     - serious
     - Not fixed yet. The rect bench prints peak_ratio, the highest x - vref
       over the input's peak, with tests of a clean sine (1.0), a 48%
       overshoot (1.48) and a swapped sign (fails). The attempts gave 1.12
       to 1.41 at tt, attempt 6 1.148, 1.116 and 1.186 at the three
       corners (schematic).
     - rectifier_peak_100mv at every corner: 1.074, 1.040 and 1.111 with
       attempt 6 drawn (CI run at 606d74d, extracted core), met, against
       1.477, 1.481 and 1.482 before.
   * - 23
     - The keep-alive compared a replica with a current from an NMOS stack
       unrelated to the sink, so the loser's share moved from 28% to 37%
       over corners, and a share raised towards one half passed it at one
       corner and locked x high.
     - serious
     - Shown on the schematic and not yet in the cells: a scaled copy of
       the sink's own stack as the reference held the share to 0.43 to 0.45
       at tt, ss_cold and ff_hot in every attempt, with or without the
       replica's drain held at x.
     - The third conveyor carries the new reference: keepalive_share gives
       0.439, 0.431 and 0.445 and shares_sum at most 0.891, 0.877 and 0.901
       over 20 samples a corner (CI run at 606d74d, extracted core).
   * - 24
     - One conveyor's offset sigma is 2.79 mV against a budget of 1.4 mV,
       which puts the no-input floor at 10.1 mV and leaves code 4 with 0.4
       and 0.6 mV of its window.
     - serious
     - ``make offset-groups`` shows that the NMOS mirror gives 2.54 of the
       2.73 mV. A wide rppd under each mirror instance, with vcn lifted by
       the same drop, brings one conveyor to 1.29 mV on the schematic. Drawn on the
       landed conveyor it gave 1.63 and 1.26 mV extracted, but the
       rectifier row fell to 0.709 at ss_cold, so it waits for the faster
       conveyor. A redraw of the samples showed that threshold_code4 holds
       on the present draw only (3 of 20 ff_hot samples at 35.9 to
       36.9 mV).
     - ``make offset-groups`` and ``make sigma``; with the degenerated
       mirror in the third conveyor one conveyor gives 1.92 and 1.09 mV
       (extracted), and threshold_code4 on its new draw keeps 5.82 mV of
       its window at worst (CI run at 606d74d; error budget). The pending
       row redraw-threshold-code4 is closed.
   * - 25
     - The handover figure reads its 5 ns ceiling at every corner and
       amplitude, so it tells nothing of the distance to the aim.
     - minor
     - The handover ratio r, fitted to the mean at several frequencies, is
       the figure that the design note tracks. handover_time stays a
       printed stretch row.
     - ``make bandwidth`` (fit_handover_slope in ocadet/measure.py, with
       tests).
   * - 26
     - Raising only pair 2's gm changes the conveyor's gain to gm1 / gm2,
       and pair 2 does not drive the handover at all.
     - serious
     - The lever was not used. No attempt changed one pair alone.
     - dc_transfer (1.30 mV, CI run at 51a036b), rectifier_50m.
   * - 27
     - A sixth of the handover charge gives exactly 0.80 at tt by the plan's
       own loss model, and less at the slow-hot crossing.
     - serious
     - The aim is an eighth, sized for r at most 0.3 at the slow-hot
       crossing. The fit at 50 mV (0.24 at 50 MHz) matches the measured
       point (0.25), and r at 20 mV is 3.0 times r at 50 mV against 2.5
       from 1/A.
     - ``make bandwidth``; the slow-hot crossing's rect figures in the
       crossings run: 0.878 at 100 mV before, and 0.983 at 100 mV but
       0.546 at 20 mV on the third conveyor (pending).
   * - 28
     - Even at a gain of 0.8 at 20 mV, code 0's gain-set tap (6.8 mV) sits
       under the 10.1 mV floor, so code 0 asserts near 25.2 mV, outside its
       window.
     - serious
     - The offset fix of finding 24, now in the third conveyor: the floor
       is 8.12 mV (cells/ladder.py, from the extracted core's rest level
       and ``make sigma``), and code 0's tap sits at the floor plus half its
       hysteresis, 10.21 mV.
     - assert_code0 gives 21.8 mV and the hysteresis row at code 0 2.39,
       2.51 and 2.36 dB (CI run at 606d74d, extracted core), both met.
   * - 29
     - Both planted circuit faults patch cells/bias.spice, so once the bias
       tree is drawn neither patch reaches a run.
     - serious
     - The bias tree is not drawn yet. When it is, each fault in a drawn
       block patches its layout script and rebuilds the GDS in its entry.
     - The faults of the landing that draws the bias tree.
   * - 30
     - tap_code4 held the tap within 5% of 23.92 mV, a value set from the
       gain at 50 mV, so taps set again from a new transfer would fail the
       met row, and keeping the old tap would move code 4's assert.
     - serious
     - The tap bench's post script compares the tap with the height that
       cells/ladder.py designs for the code from the same typical transfer,
       as a relative error within the same plus and minus 5%.
     - tap_code4 (-0.79% at tt, tap bench, signoff sim of 2026-12-25); the
       string mirror fault still moves it by -25.6%.

Findings on the third design point
----------------------------------

The best of the nine conveyors on the third design point, attempt 6, was
rebuilt from the design note on the handover charge and run on the schematic
at tt, ss_cold and ff_hot from 12 to 100 mV with x read against \|vd\|.
Findings 31, 32 and 35 come from those runs, 33, 34 and 36 from a reading of
the plan, the attempt's netlist and the note with the cases worked by hand.
Attempt 6 is now in the cells and drawn; the figures below name their runs,
and say whether they come from the schematic or the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - 31
     - The degenerated mirror leaves foldb about 250 mV below folda, so the
       DC error is 1.30 mV against 0.45 mV landed, 8% of code 0's tap.
       Lifting vcn by another 250 mV to cure it would leave XMPV, the 10 uA
       PMOS that feeds the lifted stack, about 0.13 V of Vds at 3.0 V, so at
       the slow-cold crossing vcn would stop short and the offset return.
     - serious
     - No extra lift was spent and no trim was added, because on the drawn
       core the signal offset (the dc bench's error away from vd = 0, where
       the rest level sits) is already -0.52, -0.90 and +0.22 mV at tt,
       ss_cold and ff_hot (dc bench, 2026-12-25, extracted core). Why the
       drawn core sits nearer zero than the schematic's 1.0 to 1.3 mV was
       not analysed. The stack bench (``make stack``,
       schematic, ss, 3.0 V and -40 C over the input range) leaves XMPV
       55 mV of Vds above its saturation voltage, the vcn lift devices 969
       and 752 mV, the cascodes 369 mV and the mirror 637 mV, so every device
       of the stack is in saturation, XMPV with the least margin.
     - dc_transfer, 1.67 mV at tt, the rest level at vd = 0 (CI run at 606d74d, extracted core); ``make stack``, recorded in the verification
       document.
   * - 32
     - Below 20 mV the transfer compresses (mean 0.64 to 0.77 at 12 mV), so
       the ratio of amplitudes between assert and deassert at code 0 maps to
       a larger ratio at avg, and code 0's hysteresis on the landed legs is
       1.505 dB at tt, at the edge.
     - serious
     - The taps were set once from the extracted core's typical transfer at
       10 to 200 mV (cells/ladder.py, GAIN), and the comparator's base and
       legs 1 and 2 were sized on that transfer at the assert and deassert
       amplitudes of codes 0 to 2 (design note on the hysteresis legs).
     - The locked hysteresis row at codes 0, 4 and 7, every corner, and
       hysteresis_other_codes: code 0 gives 2.39, 2.51 and 2.36 dB at tt, ss_cold and ff_hot, codes 1 and 2 give 2.82 and 2.80 dB at tt, and every code asserts inside its window at tt (CI run at 606d74d, extracted core).
   * - 33
     - Between crossings both X stages sit at their share k, so only
       (1 - 2k) of the sink discharges x, and the 100 mV mean sits 4% above
       the 50 mV mean (1.079 at ff_hot, schematic); a share higher by 0.0064
       takes ff_hot past 1.10.
     - serious
     - The share was set on the extracted core: the sink units and the
       keep-alive reference were resized there (design note on the drawn
       keep-alive share), for a share of 0.44, which keeps the ff_hot mean
       at 100 mV at 1.061. A share of 0.443 gave 1.074, above the 1.07 that
       keeps the row's margin. Going further towards 0.40 costs the 20 mV
       mean, which moves about ten times as far as the share.
     - rectifier_50m and core_rectifier_50m, extracted: 1.028, 1.013 and
       1.061 at tt, ss_cold and ff_hot (CI run at 606d74d); the share
       bench's keepalive_share (0.439, 0.431 and 0.445) and shares_sum (worst 0.891, 0.877 and 0.901 of 20 samples a corner) rows, same run.
   * - 34
     - With one conveyor's sigma at 1.09 and 1.40 mV and the comparator's
       0.7 mV, code 0's worst of 20 samples sits near 29% off nominal by
       hand, and the specification binds code 4 only.
     - serious
     - Code 0's threshold with 20 samples at every corner is a printed
       project row (threshold_code0, 15 to 25 mV, a stretch row that fails
       no run), and the datasheet gives each code's window from those runs
       and the model.
     - threshold_code0: 17.1 to 24.5, 16.6 to 24.7 and 15.2 to 22.7 mV at tt, ss_cold and ff_hot (CI run at 606d74d, extracted core). The worst sample is 0.29 mV inside the window, and on the bench's earlier ramp of one nominal a microsecond it read 0.01 mV outside (signoff run of 2026-12-25), so the row holds by less than the ramp correction's accuracy; by the 3-sigma estimate of the datasheet's code table codes 0 to 2 reach outside their windows.
   * - 35
     - The peak figure at 100 mV is the closed loop's peaking at the second
       harmonic of \|vd\|, not a late handover, and five recorded attempts
       moved it along one line against the mean.
     - minor
     - No attempt on it in this landing. On the extracted core it is now met.
     - rectifier_peak_100mv: 1.074, 1.040 and 1.111 at tt, ss_cold and
       ff_hot against 1.15 (CI run at 606d74d, extracted core); removed from signoff/pending.
   * - 36
     - Nothing pulls the limiter's level kg in power-down, so it creeps
       towards vdd and needs about 0.23 us a volt to return on 2 uA after
       enable.
     - minor
     - None beyond the run.
     - wakeup_valid and wakeup_no_input at every corner: 543.8, 639.0 and 410.7 ns with no false assert at tt, ss_cold and ff_hot (CI run at 606d74d, extracted core), against 552.4, 661.7 and 490.6 ns on the landed conveyor without the hold capacitor.
   * - 37
     - After power-up the comparator's vcas was still charging at ready, so the flag rose with no input.
     - serious
     - Power-down parks vcas on the clamped inp.
     - wakeup_no_input_powerup and wakeup_valid_powerup, every corner.
   * - 38
     - At rest both conveyors hold x, and the Miller zero's plateau put the crossover near 400 MHz with 17 to 45 degrees.
     - serious
     - Miller pair of 2.43 kohm and 0.87 pF (design note on the rest loop).
     - pm_conveyor_rest, every corner.
   * - 39
     - A 1.1 um device feeds the replica stack over twice its share in the cold, so the clamps conduct at rest and x rests up to 10 mV high.
     - serious
     - Open, in signoff/pending (design note on the rest level).
     - rest_level.
   * - 40
     - Hysteresis was judged on a ramp that adds about 1 dB; for a steady input code 0 gave 1.25 to 1.50 dB.
     - serious
     - Base units 1.26 um and taps set again (design note on the steady hysteresis).
     - steady_hysteresis rows, make steady.
   * - 41
     - idd was 2.502 mA at 10 uA iref; code 0 asserts at 29.3 mV (slow, 3.0 V, 85 C).
     - serious
     - Bias diode 8 um, limiter 15.3 um; code 0 open (notes on active current, low-supply code 0).
     - idd_active, assert_code0_hot_low.
