# Code 0 at low supply and high temperature

## What failed

At slow process, 3.0 V and 85 C with high R and C, code 0 asserts at 29.26 mV against 15 to
25 mV (hyst bench, extracted core, the CI run of 2026-12-27 in the verification notes).

## Cause

The taps are set from the typical transfer, where the mean at 20 mV and 50 MHz is 0.841 of
2A/pi. At slow process, 3.0 V and 85 C it is 0.473, and the rest level, which adds to every mean,
is -0.51 mV there against 1.76 mV at tt (dc and rect benches, extracted core, 2026-12-27).
Code 0's tap needs about 13 mV of avg, which that corner reaches only near 29 mV.

The waveforms of the rect bench at 20 mV (schematic, same corner, the cells before the bias
diode went to 8 um) show why the gain is low.
Both X stages conduct through the whole cycle, between 220 and 310 uA, and x follows a smooth
100 MHz wave about 5 ns behind \|vd\|. The loser's clamp catches only once its X stage has
fallen to the keep-alive share, 0.44 of the sink. Until then both conveyors' loops act on x with
opposite demands, and x settles between them. The nearer the share lies to one half, the sooner
the clamp takes the loser out, and the more of each half-cycle is rectified.

The share cannot simply rise. Between crossings only (1 - 2k) of the sink discharges x and both
Miller capacitors, where k is the share, so at 100 mV x falls more slowly after each peak and the
mean rises. At ff_hot the mean at 100 mV is already 1.083 against the binding 1.1.

The rest level matters as much. In operating points of the loaded core at vd = 0 (schematic,
2026-12-27) x rests 0.9 to 2.4 mV below vref at every crossing of the supply and temperature
ranges with the clamps taken out, and between -0.66 and 13.7 mV from it with them. So nearly all of the
rest level, and of its spread with temperature and supply, is clamp current at rest (design note
on the rest level at cold and high supply).

## Attempts

Each is a copy of the tree with the change in cells/ddcc.spice and layout/rectifier.py, drawn
again and run with signoff sim on the extracted core (2026-12-27): the hyst bench at code 0 at
slow process, 3.0 V and 85 C, share and the dc bench's rest level at tt, and the rect bench at
20 mV (tt, ss_cold, slow process at 3.0 V and 85 C) and at 100 mV (ff_hot).

| Change | Assert at code 0 | Share | Rest level at tt | Mean at 20 mV (tt / ss_cold / ss_hot) | Mean at 100 mV, ff_hot |
|---|---|---|---|---|---|
| the cells (bias diode 8 um, limiter XMKL 15.3 um) | 29.26 mV | 0.4388 | 1.76 mV | 0.841 / 0.831 / 0.473 | 1.083 |
| bias diode 8 um, limiter 16 um, on which attempts 1 and 3 were made | 29.18 mV | 0.4388 | 1.92 mV | 0.848 / 0.842 / 0.478 | 1.085 |
| 1: replica stack fed by three 5 um units in series (the fifth attempt of the rest-level note) | 28.27 mV | 0.4388 | 1.80 mV | 0.844 / 0.721 / 0.561 | 1.095 |
| 2: share 0.458 (XMKS 29.1 um, XMKN 7.75 um), bias diode 7.5 um, limiter 16 um | not run | 0.4582 | 3.77 mV | 1.061 / 1.040 / 0.763 | 1.156 |
| 3: as 2 with the limiter at 10.7 um, so its density and gk's limited level stay, bias diode 8 um | 25.09 mV | 0.4584 | 2.26 mV | 1.000 / 0.941 / 0.731 | 1.138 |

The first lifts the rest level in the heat and lowers it in the cold, which moves code 0 by
only 0.9 mV and drops the 20 mV mean at ss_cold below its 0.8. The second and third show the
share's trade: the third brings code 0 to the edge of its window but breaks rectifier_50m at
ff_hot, where x's lowest point at 100 mV rises from 24 to 39 mV.

A fourth attempt aimed at that fall. Both clamps' drains went into one NMOS diode (10 um by
0.5 um) whose mirror pulled extra current from x, so that x would discharge faster at large
amplitudes, where the loser's clamp carries most. On the tree of attempt 3, as a schematic
only (signoff sim with `--schematic`, 2026-12-27), the mean at 20 mV at slow process, 3.0 V and
85 C and at 100 mV at ff_hot were 0.877 and 1.220 without the mirror, and 0.530 and 0.966,
0.383 and 0.744, and 0.221 and 0.458 with a mirror of 1:5, 2:5 and 1:1. The clamps already
carry current at 20 mV, so the extra sink takes the small-signal gain down with the large-signal
mean. None of the four is kept.

## Fix

Not made yet. Code 0 at this corner needs a keep-alive that takes the loser out sooner without
slowing x's fall at large amplitudes, for example a share that falls as the amplitude rises or
a sink that rises with it, and a rest level that does not follow the clamps' current with
temperature and supply. The row stands in signoff/pending.
