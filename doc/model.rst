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

Each conveyor is a follower of its own input with an offset, a DC gain and
the closed-loop response H(f) of the loaded core. For a sine of peak A the
outputs less vref are

.. math::

   y_A = o_A + G A\,\mathrm{Im}\left(H(f) e^{j\theta}\right), \qquad
   y_B = o_B - G A\,\mathrm{Im}\left(H(f) e^{j\theta}\right)

x follows the larger of the two, with the handover as a dead time: the
conveyor that holds x keeps it until the other leads by more than twice the
handover width w, that is until ``G |H| |vd|`` exceeds w. For a sine this puts
the handover t_d = asin(w/A')/ω after each crossing (A' = G|H|A), during which
x still follows the old holder below vref, and it costs 1 - cos(ω t_d),
about 2π²f²t_d², of the mean. Below A' = w there is no handover at all, and
the mean is only the offset. The width falls as the loop gain rises, so it
is scaled from the frequency where it was set as ``w(f) = w_0 |T(f_0)| / |T(f)|``,
with T = H/(1 - H) for a unity follower (the design note on the conveyor at
speed gives the mechanism).

The averager is a single pole of time constant τ, and avg's ripple is the
periodic x through that pole. A code asserts once avg's crest reaches the
comparator's rising trip at that code, and deasserts once avg's trough falls
to its falling trip. The trips are read with each code's own legs on a ramp,
so they already carry the comparator's offset and hysteresis.

With no input, x rests on the larger of the two conveyors' offsets above
the systematic rest level. The false-detect odds at a code are the odds
that this, plus the comparator's offset and the noise at avg, clears the
code's rising trip. The conveyor and comparator sigmas are those that
``make sigma`` measured (2.79 mV, the larger conveyor, and 0.588 mV; error
budget, measured figures). The odds treat the noise as one more normal term
of its rms, so they are an estimate, like the noise itself.

Parameters and their runs
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Parameter
     - Block run (every deck is written by ocadet/model.py into the run folder)
   * - o_A, o_B, G, rest level
     - core.sp: DC sweep of the loaded core (benches/loaded.inc), vd from -200
       to +200 mV in 2 mV steps; straight lines through \|vd\| of 50 to 200 mV
   * - H(f)
     - core.sp: AC of the loaded core at vd of +100 and -100 mV, 1 MHz to 1 GHz
   * - w_0 at 25 MHz
     - handover.sp: the loaded core at 20 mV peak and 25 MHz, 120 ns at a 40 ps
       step, mean of the last two periods; w_0 is the width that gives the
       model that mean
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

Results
-------

``signoff sim signoff/ocadet.toml model --corner tt`` and ``--corner
ss_cold,ff_hot`` (model, from block runs on the extracted core and the
schematic of the other blocks, 2026-12-25):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - mean over 2A/pi at 100 mV, 50 MHz, model
     - 0.964
     - 0.896
     - 1.033
   * - the same, transistors (compare.sp)
     - 0.984
     - 0.909
     - 1.049
   * - mean_err_pct (limit 5%)
     - 2.03
     - 1.43
     - 1.58
   * - handover width at 25 MHz, and at 50 MHz
     - 12.7, 23.4 mV
     - 12.0, 20.9 mV
     - 12.3, 23.8 mV
   * - follower gain G|H| at 50 MHz
     - 0.981
     - 0.935
     - 1.030
   * - averager τ
     - 57.2 ns
     - 64.8 ns
     - 50.5 ns
   * - assert and deassert at code 4
     - 47.9, 39.9 mV
     - 51.5, 42.6 mV
     - 44.0, 37.0 mV
   * - noise estimate at avg, x and comparator (rms)
     - 27, 84 uV
     - 27, 74 uV
     - 32, 90 uV
   * - false-detect odds estimate, code 0
     - 2.7e-5
     - 3.8e-6
     - 1.8e-4
   * - transfer_err_db, 10 to 200 mV at 50 MHz
     - 26.4 dB
     - 60 dB (floor)
     - 17.0 dB

The model's transfer misses the stretch row's 1 dB by far, because below
about 25 mV at 50 MHz there is no handover and the mean is only the offset.
A mean at or below 0.001 of 2A/pi counts as 60 dB. The CI run at 51a036b
printed the figures of this table at every corner, the same as the runs
above. doc/codes.png is drawn from the tt run of the model bench, and
doc/transfer.png from the model bench and the rect bench at tt of the CI run
at 51a036b (``make model-plots`` draws both again).

At tt the model's mean against amplitude lands close to the rect bench's
recorded figures (README, results) below 100 mV: 0.073 at 20 mV (0.074),
0.66 at 32 mV (0.59), 0.80 at 40 mV (0.79), 0.88 at 50 mV (0.87). Above
100 mV the transistors gain a few percent more than the model (1.035
against 0.976 at 160 mV), which is why the model's assert at code 7 is
166 mV against the hyst bench's 162.6 mV. At 100 MHz the model is
optimistic: it gives 0.90 at 100 mV where the rect bench gives 0.551 (tt,
CI run at 51a036b). A sweep of the rect bench at tt (``make model-plots``,
2026-12-25, extracted core) shows why. At 100 MHz the transistors do not
hand over at all up to 75 mV (0.030 at 50 mV, 0.024 at 75 mV), and give
0.55 at 100 mV, 0.89 at 150 mV and 0.98 at 200 mV, while the handover width
scaled from 25 MHz by the loop gain puts the model's edge near 45 mV. The
width grows faster with frequency than the loop gain falls, so the model is
good at 50 MHz, where it is compared, and its 100 MHz curve in
doc/transfer.png stands only beside the transistor points. The model's assert amplitudes of codes 2 to 7 at tt lie
within 3.6 mV of the hyst bench's, and codes 0 and 1 assert near 30 mV in
the model where the hyst bench finds no assert or 34.8 mV.

Run time
--------

The whole bench at tt took 120.6 s of user time and 1.6 s of system time
(``/usr/bin/time -v signoff sim signoff/ocadet.toml model --corner tt --out
build/modelsim``, 2:02 of wall time, on the shared 8-core machine), against
the aim of 300 s a corner. Run by hand on their own, the comparison run took
37 s and the handover run 20 s, each comparator ramp about 4 s and the
string's operating point 12 s. The ss_cold and ff_hot runs were made
together (``-j 2``) and were not timed.
