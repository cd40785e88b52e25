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

The figures below come from the macro with the rectifier core from its
extracted layout, at tt, except the comparator's, which comes from the first
cut's run of the unchanged comparator. The offset runs are ``make sigma``
(20 fixed-seed mismatch samples each); the gain figures come from the rect
bench swept in amplitude at 50 MHz.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 34

   * - Figure
     - Budget
     - Measured
     - Run
   * - One conveyor, sigma of the offset while it holds x
     - 1.4 mV
     - 2.79 mV (A), 2.22 mV (B)
     - offset_rect, 20 samples (out build/sigma_rect_x)
   * - Conveyor pair, sigma of the mean offset
     - 1.0 mV
     - 2.05 mV
     - same run
   * - Comparator, sigma of the offset at code 4
     - 0.7 mV
     - 0.588 mV
     - offset_cmp, 20 samples, first cut (build/sigma_cmp)
   * - Random terms at 3 sigma, as a share of 50 mV at avg
     - 11.5%
     - 20.4%
     -
   * - Mean of x - vref over (2/pi) A at 50 MHz, 50 mV peak
     - 0.96 (4% loss)
     - 0.873
     - rect, apk = 50 mV (out build/gain_x)
   * - The same at 100 mV peak
     - 0.96
     - 0.984
     - rect, apk = 100 mV (out build/rect_x)

The gain now lands near its line at 50 mV and above, and the taps take out
what is left at tt. The random line does not: the conveyor's mirror was
shortened from 24u/4u to 12u/2u devices to take its gate node out of the
loop, and a mirror's current mismatch at a given current grows as its length
falls, so one conveyor's sigma doubled. A run of the loaded core with 6u/4u
mirror devices (12 samples, schematic, hand-run) gave 1.77 against 2.36 mV
with 12u/2u, but its mean at 100 mV fell to 0.64 at ss_cold, so that trade is
recorded in the design note on the conveyor at speed and not taken. The
spread of the gain over corners at 50 mV is the other large term; see the
threshold row in the README's results.

``make offset-groups`` splits one conveyor's offset by device group (20
fixed-seed samples each, schematic, tt, 2026-12-25): the NMOS mirror gives
2.54 mV, the input pairs 1.04 mV, the fold tops 0.70 mV and every other
group under 0.15 mV, against 2.73 mV with all at once. A wide rppd under
each mirror instance brings the mirror to 0.73 mV and the conveyor to
1.29 mV in the same run, which is not in the cells yet (design note on the
handover charge).

Where a line misses
-------------------

The budget has almost no reserve. A random sigma above its line is met by
larger input devices. A gain loss above its line is met by the conveyor's
speed, because a handover time t_d costs about 2 pi^2 f^2 t_d^2 of the mean
at frequency f, so t_d must stay under 0.6 ns at 50 MHz.
