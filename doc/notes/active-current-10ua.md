# Active current with a 10 uA reference

## What failed

The datasheet gives iref as 10 uA, 1.2 V over a kit rppd of 120 kohm, but the benches' fixture
(1.2 V over an rppd of w = 1 um, l = 470 um, through a cascoded PMOS mirror) gave 9.92 uA at tt.
The macro's currents follow iref, so idd_active read 2.483 mA against 2.5 mA only because the
reference was 0.8% low. With the rppd at l = 466.4 um the fixture gives 10.00 uA (operating point
at tt, 2026-12-26), and the idd bench at tt then gave 2.502 mA (CI run at f7b672e, extracted
core). The fixture keeps that length, so idd_active is judged at 10 uA.

## Cause

Most of the current goes to the two conveyors, whose tails and fold tops ran at 200 uA each,
and to the shared sink of about 630 uA. With a zero-volt source in the supply of each block
(a copy of the idd bench's deck at tt, extracted core, 2026-12-27), the comparator took 96 uA and
the bias tree 55 uA, which leaves 2.35 mA for the rectifier core. The keep-alive replicas (XMKR, a fifth of the X stage,
against a copy of 0.44 of the sink) draw about 55 uA each.

## Attempts

Each is a copy of the tree with the change in cells/ddcc.spice and layout/rectifier.py, drawn
again and run on the extracted core with signoff sim (2026-12-27): idd and share at tt, the
rest level of the dc bench at tt, and the rect bench at 20 mV at tt, ss_cold and slow process,
3.0 V and 85 C (ss_hot), and at 100 mV at ff_hot.

| Change | idd at tt | Share | Rest level | Mean at 20 mV (tt / ss_cold / ss_hot) | Mean at 100 mV, ff_hot |
|---|---|---|---|---|---|
| none | 2.5025 mA | 0.4386 | 1.64 mV | 0.841 / 0.828 / 0.476 | 1.0825 |
| replica at a tenth of the X stage (XMKR 20 um, XMKN 3.7 um, XMKS 13.9 um, limiter XMKL 8 um) | not run | 0.4386 | 1.64 mV | 0.924 / 0.887 / 0.472 | 1.153 |
| the same with the limiter kept at 16 um | not run | 0.4386 | 4.97 mV | 1.059 / 1.118 / 0.600 | 1.193 |
| the same as the first with the clamp XMKC and its stack replica XMKE at 10 um | 2.4425 mA | 0.4356 | 1.81 mV | 0.933 / 0.883 / 0.479 | 1.170 |
| bias diode XMB 7.7 um instead of 7.5 um | 2.4618 mA | 0.4387 | 1.76 mV | 0.844 / 0.834 / 0.478 | 1.0835 |
| XMB 7.9 um | 2.4231 mA | 0.4388 | 1.87 mV | 0.847 / 0.840 / 0.479 | 1.0842 |
| XMB 8 um | 2.4044 mA | 0.4388 | 1.92 mV | 0.848 / 0.842 / 0.478 | 1.0847 |
| XMB 8 um, limiter XMKL 15 um instead of 16 um | 2.4044 mA | 0.4388 | 1.69 mV | 0.839 / 0.826 / 0.470 | 1.0822 |
| XMB 8 um, limiter XMKL 15.3 um (the cells) | 2.4044 mA | 0.4388 | 1.76 mV | 0.841 / 0.831 / 0.473 | 1.0830 |

A smaller replica drives gk, the clamp's gate, with half the current, so the keep-alive acts
later at each crossing and x is filled in more at 100 mV. At ff_hot that breaks rectifier_50m's
1.1. A wider limiter on the smaller replica runs it at a lower density, gk's limited level falls
and the clamps conduct at rest.

A wider bias diode lowers the tails, the fold tops and the cascode bias together and leaves
every ratio of the keep-alive alone. The share and the means hardly move. The phase margin,
worst of vd = 0, 20 and 100 mV, is 67.4, 75.3 and 60.6 deg at tt, ss_cold and ff_hot (pm bench,
same copy). But with less gain in the conveyors the clamp current at rest lifts x further. In
the CI run at f6a42e6 (XMB 8 um alone) the rest level rose by 0.1 to 0.5 mV at every crossing of
the supply and temperature ranges, to 10.62 mV at fast process, 3.6 V and -40 C, and code 0 at
slow process, 3.6 V and -40 C deasserted 10.22 dB under its assert, against 7.84 dB. Those rows
were already open, and the change made them worse. A narrower limiter runs at a higher density
and lifts gk's limited level, which brings the rest level back, but it also lowers the mean at
20 mV (dc, hyst and rect benches, same day; the cells before the diode in the last column):

| Limiter XMKL | 15 um | 15.3 um | 15.5 um | 16 um, XMB 7.5 um |
|---|---|---|---|---|
| rest level, fast process, 3.6 V, -40 C | 10.03 mV | 10.21 mV | 10.33 mV | 10.11 mV |
| rest level, slow process, 3.6 V, -40 C | 7.77 mV | 7.94 mV | 8.05 mV | 7.86 mV |
| code 0 at slow process, 3.6 V, -40 C | 7.52 dB | 8.14 dB | 8.62 dB | 7.84 dB |
| mean at 20 mV, ss_low_rc crossing | 0.799 | 0.802 | 0.803 | 0.801 |

At 15 um the mean at the ss_low_rc crossing (slow process, 3.3 V, 27 C, low R and C) falls under
its 0.8, and at 15.5 um the code-0 hysteresis at slow process, 3.6 V and -40 C is worse by over
a tenth, so the limiter is 15.3 um.

## Fix

XMB is 8 um, 16/15 of a unit, so each twenty-unit tail and fold top runs at 187.5 uA and the
cascode bias at 9.4 uA, and the limiter XMKL is 15.3 um. The figures of the whole macro are in the
verification notes.
