# Comparator: hysteresis for a steady input

## What failed

The hyst bench gave 2.28 to 3.07 dB at codes 0, 4 and 7 at every corner, but hold runs of the
whole macro, with the input held at a constant amplitude for 2.2 us, put code 0's hysteresis at
tt at 1.27 to 1.45 dB and at ff_hot at 1.19 to 1.39 dB, under the 1.5 dB of the specification.
The steady bench, which finds each edge with staircases of 0.25% held a microsecond, gives on
the comparator with its base at 1.245 um (signoff sim of the steady bench, extracted core, no
mismatch, 2026-12-26):

| Corner | Code 0 | Code 4 | Code 7 |
|---|---|---|---|
| tt | 1.35 to 1.39 dB | 1.62 to 1.67 dB | 2.34 to 2.38 dB |
| ss_cold | 1.46 to 1.50 dB | 1.57 to 1.62 dB | 2.18 to 2.22 dB |
| ff_hot | 1.25 to 1.29 dB | 1.57 to 1.62 dB | 2.43 to 2.47 dB |

## Cause

The hyst bench refers its edges to a reference ramp of 0.3 of nominal a microsecond and keeps
that ramp's decision lag, about 1 mV on each edge at code 0 (verification notes, Ramp figures),
so its hysteresis reads about 1 dB above the steady one. The cross-coupled base of the
comparator, which alone sets code 0's hysteresis, had been sized for 2.6 dB on that figure.
Code 0's tap sits on the floor, so its deassert is fixed by the floor and only a larger
hysteresis step raises its assert away from it.

## Fix

The base units went from 1.245 to 1.26 um, 1.05 of the diode. The comparator alone then gives
Vh of 4.99, 5.83, 6.80, 8.22, 9.01, 11.84, 19.76 and 28.31 mV for codes 0 to 7 (offset_cmp bench,
tt, schematic, 2026-12-26), and cells/ladder.py takes these for the taps. Code 0 stays on the
floor, so its deassert stays where it was and its assert rises by about 1.2 mV. The other codes
keep their asserts, and their deasserts fall by the larger step. The steady bench, run on a
copy of the tree with the fixture's rppd still at 470 um:

| Corner | Code 0 | Code 4 | Code 7 |
|---|---|---|---|
| tt | 1.93 to 1.97 dB | 1.95 to 2.00 dB | 2.41 to 2.45 dB |
| ss_cold | 2.03 to 2.07 dB | 1.87 to 1.91 dB | 2.25 to 2.29 dB |
| ff_hot | 1.82 to 1.86 dB | 1.94 to 1.98 dB | 2.53 to 2.58 dB |

Code 0 now asserts at 20.00 to 20.05 mV at ff_hot, 21.87 to 21.92 mV at tt and 22.24 to 22.30 mV
at ss_cold for a steady input, against 18.83 to 18.87, 20.61 to 20.66 and 20.91 to 20.96 mV
before.

At tt the other codes give 2.20 to 2.24 dB (code 1), 2.12 to 2.16 dB (code 2), 2.25 to 2.30 dB
(code 3), 1.83 to 1.87 dB (code 5) and 2.39 to 2.44 dB (code 6) on the tree with the wider base
and the fixture at 10.00 uA (steady bench, 2026-12-26, extracted core).
