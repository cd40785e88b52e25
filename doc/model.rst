Behavioural model
=================

The model (ocadet/model.py) describes the macro with a handful of figures
that short block simulations give at each corner. The ``model`` bench in
signoff/ocadet.toml runs those simulations through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, so the rectifier core comes from its extracted layout and
every other block from its schematic. The same bench then runs the
transistor mean at 100 mV peak and 50 MHz and prints the model's mean beside
it. No parameter is fitted on that run, so the agreement is a prediction.

Equations
---------

x follows the DC transfer of the loaded core, x_dc(vd), which the model reads
point by point from a sweep. Away from zero it is two straight lines, one a
conveyor,

.. math::

   y_A = o_A + G\,v_d, \qquad y_B = o_B - G\,v_d

and near zero it is the rounded rest level where both conveyors share x.
Three terms act on it, in this order.

The handover is set by charge. The conveyor whose input becomes the larger
takes x only once its first stage has delivered the handover charge Q_h, and
it does so at gm1 times half its input's margin over the other's, so the
model keeps a charge q = Q_h/gm1 in volt-seconds. Until then x stays on the old holder's line below vref. For a
sine of peak A this lasts acos(1 - r)/ω after each crossing and costs r of
the mean, with

.. math::

   r = \frac{q\,\omega}{G A}

so the cost halves when the amplitude doubles and doubles with the
frequency. This is the r of the design note on the handover charge.

The result then passes the follower's closed-loop response H(f), harmonic by
harmonic, normalised to its value at 1 MHz. This delays and smooths x
without moving its mean.

Last, x may rise as fast as the loop drives it but can fall no faster than
the fall rate S. Between crossings both X stages sit near their keep-alive
share, so only what is left of the sink discharges x. A sine demands a fall of
up to Aω, so the limit lifts the mean once Aω passes S (31 V/us at 100 mV and
50 MHz).

The averager is a single pole of time constant τ, and avg's ripple is the
periodic x through that pole. A code asserts once avg's crest reaches the
comparator's rising trip at that code, and deasserts once avg's trough falls
to its falling trip. The trips are read with each code's own legs on a ramp,
so they already carry the comparator's offset and hysteresis.

With no input, x rests on the larger of the two conveyors' offsets above
the systematic rest level. The false-detect odds at a code are the odds
that this, plus the comparator's offset and the noise at avg, clears the
code's rising trip. The conveyor and comparator sigmas are those that
``make sigma`` measured (1.92 mV, the larger conveyor on the extracted core, and 0.588 mV; error
budget, measured figures). The odds treat the noise as one more normal term
of its rms, so they are an estimate, like the noise itself.

Parameters and their runs
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Parameter
     - Block run (every deck is written by ocadet/model.py into the run folder)
   * - x_dc, o_A, o_B, G, rest level
     - core.sp: DC sweep of the loaded core (benches/loaded.inc), vd from -200
       to +200 mV in 2 mV steps; x_dc is the sweep itself, the lines are fitted
       through \|vd\| of 50 to 200 mV and carry x_dc beyond the sweep
   * - H(f)
     - core.sp: AC of the loaded core at vd of +100 and -100 mV, 1 MHz to 1 GHz
   * - q (handover charge)
     - handover.sp: the loaded core at 20 mV peak and 25 MHz, 120 ns at a 40 ps
       step, mean of the last two periods; q is the charge that gives the model
       that mean with the fall unlimited
   * - S (fall rate)
     - fall.sp: the same deck at 160 mV peak and 25 MHz (a demand of 25 V/us);
       S is the rate that gives the model that mean with q fixed
   * - taps
     - string.sp: operating point of the bias tree and string at every code
   * - τ, rising and falling trips
     - code0.sp to code7.sp: averager and comparator against the code's own
       tap (held behind 30 kohm and 2 pF, tail fed 10 uA); AC for τ, then avg
       ramped past the tap and back in 2 us each way
   * - noise at avg
     - core.sp: .noise of x at vd = 0, through the averager's pole;
       noise.sp: .noise of the comparator's first stage at code 0 with avg
       3 mV under its tap (under the falling trip), referred to avg by its
       gain, which includes the averager's and the string's resistors

core.sp also simulates a kit rppd into an ideal 1 pF and fails unless its
noise is within 20% of kT/C, because a poly resistor that made no noise in
.noise would make the estimate low. It gave 0.994 of kT/C at every corner.
The ramp of avg is a transient because a DC sweep cannot step through the
comparator's latch (tried first: ngspice fell back to a transient operating
point at each flip).

The transistor mean for the comparison is compare.sp: the loaded core at
100 mV peak and 50 MHz, 100 ns at the rect bench's 20 ps step, averaged over
the last three periods. On a 300 ns run of the same deck at tt the mean was
0.98410 over the last 200 ns and 0.98400 from 40 to 100 ns, so the shorter
run does not move the figure. It reads the loaded core rather than the whole
macro, and gives the same 0.984 as the rect bench at tt.

Neither fit uses the comparison point. The handover run sits where the fall
never limits (3 V/us of demand), and the fall run at a lower demand than the
comparison point (25 against 31 V/us), so the mean at 100 mV and 50 MHz is a
prediction of both terms.

Results
-------

``signoff sim signoff/ocadet.toml model --corner tt,ss_cold,ff_hot --schematic
-j 3 --out build/model_new`` (model, from block runs on the schematic of every
block, the conveyor of attempt 6):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - mean over 2A/pi at 100 mV, 50 MHz, model
     - 1.071
     - 1.073
     - 1.112
   * - the same, transistors (compare.sp)
     - 1.049
     - 1.039
     - 1.079
   * - mean_err_pct (limit 5%)
     - 2.12
     - 3.26
     - 3.00
   * - handover charge q, and its cost r at 20 mV, 50 MHz
     - 6.45 fVs, 0.101
     - 4.01 fVs, 0.063
     - 6.33 fVs, 0.100
   * - fall rate S
     - 15.5 V/us
     - 14.4 V/us
     - 16.4 V/us
   * - DC gain G, and offsets o_A = o_B
     - 0.999, -1.11 mV
     - 1.006, -1.88 mV
     - 1.000, -0.50 mV
   * - averager τ
     - 57.2 ns
     - 64.8 ns
     - 50.5 ns
   * - assert and deassert at code 4
     - 45.7, 36.0 mV
     - 45.2, 35.3 mV
     - 44.4, 35.4 mV
   * - transfer_err_db, 10 to 200 mV at 50 MHz
     - 3.58 dB
     - 2.29 dB
     - 2.60 dB

The model is high at every corner, by 2 to 3.3%. The fall rate is not a
fixed slew in the transistors. It grows with the demand, because the loser's
X stage is pulled on through its compensation as x falls and the holder's
falls further below its share on a larger error. We ran compare.sp by hand at
tt on the schematic at other amplitudes, all at 50 MHz. The steepest fall of x
is 15.3 V/us at 50 mV and 20.3 V/us at 100 mV, and x falls through the middle
of its swing at 42 V/us at 200 mV. In the same hand runs a fast ramp of vd from 150 mV to zero in 2.5 ns lets x fall at
60 V/us with about 90 uA free of the sink, which puts roughly 1.5 pF on x. A
single S, read at 25 V/us of demand, is therefore too slow at the comparison
point and much too slow above it. The model gives 1.22 at 160 mV and 1.29 at
200 mV at tt, where the hand runs give 1.080 and 1.061.

Below 50 mV the model is high at 10 and 16 mV and low from 25 mV. At tt it gives 0.66,
0.78, 0.86 and 0.93 at 10, 16, 25 and 50 mV, where the hand runs give 0.570,
0.735, 0.875 and 0.986. The miss at 10 mV sets transfer_err_db. The
transistors themselves miss 2A/pi by 4.9 dB at 10 mV, so the stretch row
cannot be met by a faithful model.

On the extracted core
~~~~~~~~~~~~~~~~~~~~~

The model bench in the CI run named in the README's results (model from
block runs on the extracted core and the schematic blocks, transistor mean
from compare.sp on the extracted core); a signoff run of 2026-12-26 in the
working tree gave the same figures:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - mean over 2A/pi at 100 mV, 50 MHz, model
     - 1.059
     - 1.059
     - 1.076
   * - the same, transistors (compare.sp)
     - 1.029
     - 1.014
     - 1.062
   * - mean_err_pct (limit 5%)
     - 2.87
     - 4.46
     - 1.36
   * - handover charge q
     - 6.96 fVs
     - 5.27 fVs
     - 5.80 fVs
   * - fall rate S
     - 16.4 V/us
     - 15.8 V/us
     - 16.7 V/us
   * - DC gain G, and offsets o_A = o_B
     - 1.000, -0.57 mV
     - 1.008, -1.51 mV
     - 1.001, +0.17 mV
   * - averager τ
     - 57.2 ns
     - 64.8 ns
     - 50.4 ns
   * - assert and deassert at code 4
     - 50.0, 39.6 mV
     - 49.9, 39.6 mV
     - 48.3, 38.4 mV
   * - transfer_err_db, 10 to 200 mV at 50 MHz
     - 2.58 dB
     - 2.15 dB
     - 1.93 dB

The model is high at every corner, as on the schematic, and keeps 0.54% of
its 5% at ss_cold. doc/codes.png and doc/transfer.png are drawn by ``make
model-plots`` from the model bench and the rect and hyst benches at tt on the
extracted core.

Run time
--------

The three corners took 270 s of user time and 3.5 s of system time together
(``/usr/bin/time -v`` on the command above, 1:36 of wall time at ``-j 3`` on the
shared 8-core machine), about 90 s a corner against 68 s before the fall run
was added.
On the extracted core its three loaded-core transients alone take 25 s
(handover), 38 s (fall) and 44 s (compare) of user time at tt (copies of
the run folder of 2026-12-26, run one at a time beside other work), and the
whole bench about 250 s a corner in the signoff run of that day.
