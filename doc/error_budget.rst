Threshold error budget
======================

The flag must trip within 25% of the programmed amplitude, with no trim,
in the worst of 20 mismatch samples at every corner. This page splits that
25% at code 4 (50 mV peak, so 1% is 0.32 mV at avg) among the sources that
move the trip point, and keeps the figures that have been measured since.

The random terms are independent, so they add as a root sum of squares. We
take them at 3 sigma, which lets all 20 samples of a corner pass with about
95% confidence. The systematic terms add linearly on top.

Budget
------

.. list-table::
   :header-rows: 1
   :widths: 26 52 10

   * - Source
     - Basis
     - Budget
   * - Conveyor and comparator offset (random)
     - sigma of the mean of the two conveyors 1.0 mV, comparator 0.7 mV,
       root sum of squares 1.22 mV, taken at 3 sigma
     - 11.5%
   * - Conveyor systematic offset
     - drift over corners and supply after the typical tap setting, 0.5 mV
     - 1.6%
   * - Rectifier gain loss
     - bandwidth and crossover loss at 50 MHz, spread over corners after the
       typical tap setting
     - 4%
   * - String mismatch
     - tap ratio 0.5%, string current mirror 1%, reference tracking 0.5%
     - 2%
   * - Hysteresis spread
     - half of Vh at plus and minus 25%
     - 3.4%
   * - Averager ripple
     - 0.5 mV crest at 50 mV, up to 0.6 mV at the fast corner
     - 1.9%
   * - Total (limit 25%)
     -
     - 24.4%

Why the conveyor term is a mean
-------------------------------

With no input, x sits at vref plus the larger of the two conveyors'
offsets, and with a signal the two conveyors take turns. The averaged level
therefore moves with the mean of the two offsets, whose sigma is the single
conveyor's divided by the square root of two. Each conveyor's pairs are
100 um2 a device, split into four instances so that the kit's per-instance
length term averages out, and the mirror loads run at high overdrive so that
they add little.

Measured figures
----------------

The figures below come from the macro with the third conveyor's rectifier
core from its extracted layout, at tt. The offset runs are ``make sigma``
(20 fixed-seed mismatch samples each, 2026-12-25); the comparator's figure is
offset_cmp at code 4 on the schematic comparator, whose pair and code-4 legs
the third conveyor's landing left unchanged. The gain figures come from the
rect bench at 50 MHz in the clean-clone CI run at 606d74d of 2026-12-26.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 34

   * - Figure
     - Budget
     - Measured
     - Run
   * - One conveyor, sigma of the offset while it holds x
     - 1.4 mV
     - 1.92 mV (A, with one sample at -5.7 mV), 1.09 mV (B)
     - offset_rect, 20 samples, extracted core
   * - Conveyor pair, sigma of the mean offset
     - 1.0 mV
     - 1.10 mV
     - the same run, the root sum of squares of the two over two
   * - Comparator, sigma of the offset at code 4
     - 0.7 mV
     - 0.588 mV
     - offset_cmp, 20 samples
   * - Random terms at 3 sigma, as a share of 50 mV at avg
     - 11.5%
     - 11.8%
     -
   * - Mean of x - vref over (2/pi) A at 50 MHz, 50 mV peak
     - 0.96 (4% loss)
     - 0.975
     - rect, apk = 50 mV, tt
   * - The same at 100 mV peak
     - 0.96
     - 1.028, 1.013, 1.061 at tt, ss_cold, ff_hot
     - rect, apk = 100 mV

The random line is met within a few tenths of a percent on the third
conveyor: the degenerated mirror brought one conveyor from 2.79 to 1.92 mV,
the larger of the two. The gain over corners at 50 MHz now spreads about 5%
at 100 mV (1.013 to 1.061), a little more than its 4% line, and the taps,
set once from the typical transfer, leave that spread in the threshold.

The threshold with its samples
------------------------------

threshold_code4 on the third conveyor (thresh bench, 20 fixed-seed samples
a corner, extracted core, the CI run at 606d74d of 2026-12-26). The
distance is from the worst sample to each end of the 37.5 to 62.5 mV window:

.. list-table::
   :header-rows: 1
   :widths: 16 22 20 20 22

   * - Corner
     - Samples, mV
     - To 37.5 mV
     - To 62.5 mV
     - Sigma of the 20
   * - tt
     - 45.52 to 53.77
     - 8.02 mV
     - 8.73 mV
     - 2.12 mV
   * - ss_cold
     - 46.12 to 54.51
     - 8.62 mV
     - 7.99 mV
     - 2.17 mV
   * - ff_hot
     - 43.32 to 51.49
     - 5.82 mV
     - 11.01 mV
     - 2.14 mV

The closest end is 5.82 mV, 2.7 sigma of the threshold, from the ff_hot
sample that asserts lowest. The systematic spread of the means over corners
(about 3 mV, 6% of 50 mV) and the random term (3 sigma about 6.5 mV, 13%)
take about 19% of the 25% together.

The thresh bench ramps at two nominal a microsecond since the CI run named
above; at one nominal a microsecond (signoff run of 2026-12-25 in the
working tree) the same samples read 0.06 to 0.43 mV lower at code 4 and
0.15 to 0.34 mV higher at code 0, within the 0.6 mV that the ramp
correction holds (verification notes, Ramp figures).

Code 0 (threshold_code0, a printed project row over the same samples) spans
17.06 to 24.48 mV at tt, 16.61 to 24.71 mV at ss_cold and 15.24 to
22.68 mV at ff_hot against 15 to 25 mV, with a sigma of 1.95, 2.19 and
1.97 mV. In millivolts of input its random spread is the same as code 4's,
so at a fifth of the amplitude it takes about 30% of code 0's nominal at
3 sigma, as finding 34 of the design review worked out by hand. Its worst
sample sits 0.29 mV inside the top of the window, and read 0.01 mV outside
it on the slower ramp, so the row holds by less than the correction's
accuracy.

In the CI run at b0069f2 of 2026-12-26 the comparator has one more device,
the power-down switch on its cascode bias, ahead of its input pair in the
netlist, so every sample draws a new set of mismatches. Code 4 then spans
45.14 to 53.40, 45.73 to 54.15 and 42.94 to 51.14 mV at tt, ss_cold and
ff_hot, 5.44 mV from the window at worst, and code 0 spans 16.63 to 24.12,
16.15 to 24.33 and 14.81 to 22.34 mV, with its worst sample 0.19 mV under
the window. With that device moved to the end of the comparator's netlist,
so that every other device draws as before, the 20 samples of code 0 at
ff_hot span 15.24 to 22.68 mV, as in the run at 606d74d (``signoff sim
signoff/ocadet.toml thresh --corner ff_hot --at code=0 --samples 20``,
2026-12-26, extracted core). The switch therefore does not move the
threshold, and the new draw shows a sample that the old one did not.

In the CI run at feb89a0 of 2026-12-26 the conveyor's Miller pair is
2.43 kohm and 0.87 pF (design note on the rest loop), and the larger
capacitor reorders part of the extracted core's devices, and with them part
of the draws. Code 4 spans 45.22 to 53.61, 46.11 to 54.86 and 42.88 to
51.10 mV at tt, ss_cold and ff_hot, 5.38 mV from the window at worst, with
sigmas of 2.33, 2.43 and 2.31 mV. Code 0 spans 17.36 to 25.27, 17.19 to
25.79 and 15.69 to 23.39 mV, with sigmas of 2.20, 2.53 and 2.20 mV, and
one draw (sample 17) lies over the top of the window at tt and ss_cold.
How much of the wider spread comes from the new draw and how much from the
conveyor was not separated.

In the CI run at f7b672e of 2026-12-26 the comparator's cross-coupled base
is 1.26 um and the taps were set again, which changes the string's pieces
and so again part of the draws. Code 4 spans 46.15 to 52.97, 47.26 to 54.07
and 43.80 to 50.62 mV at tt, ss_cold and ff_hot, with sigmas of 1.92, 1.97
and 1.95 mV. Code 0 spans 19.30 to 25.77, 19.33 to 26.68 and 17.56 to
23.87 mV, with sigmas of 1.82, 2.05 and 1.83 mV. Seven samples lie over the
top of the window at tt and ss_cold, because code 0's tap sits on the
no-input floor and its assert rose by about 1.3 mV with the wider base.

In the CI run at 8d6329c of 2026-12-27 the conveyors' tails and fold tops
run at 187.5 uA and the gk limiter is 15.3 um (design note on the active
current). Code 4 spans 46.11 to 53.02, 47.23 to 54.12 and 43.71 to
50.59 mV at tt, ss_cold and ff_hot, with sigmas of 1.94, 1.99 and
1.97 mV. Code 0 spans 19.26 to 25.82, 19.23 to 26.68 and 17.51 to
23.91 mV, with sigmas of 1.84, 2.07 and 1.86 mV, and seven samples, three
at tt and four at ss_cold, lie over the top of the window.

Where a line misses
-------------------

The budget has almost no reserve. A random sigma above its line is met by
larger input devices. A gain loss above its line is met by the conveyor's
speed, because a handover time t_d costs about 2 pi^2 f^2 t_d^2 of the mean
at frequency f, so t_d must stay under 0.6 ns at 50 MHz.
