# Rectifier core: the rest level at cold and high supply

## What failed

`make crossings` (2026-12-26, extracted core, the conveyor with the 2.43 kohm and 0.87 pF
Miller pair) gives, at fast process, 3.6 V and -40 C with low R and C, a DC error of 10.14 mV at
vd = 0 against the 4 mV of dc_transfer, a mean of 1.124 at 100 mV and 50 MHz against at most
1.1, and no fall of the flag at code 0 after a burst. On the conveyor before, the same run gave
10.14 mV and 1.109, and the schematic 13.7 mV.

## Cause

At vd = 0 both conveyors hold x, and x sits above vref by the rest level. The dc bench on the
schematic at vd = 0 gives 2.4 mV at tt, 27 C, 3.3 V; 4.2 mV at 3.6 V; 8.8 mV at -40 C and
3.3 V; 13.8 mV at ff, -40 C, 3.6 V. In the same operating points each keep-alive clamp XMKC
still carries 3.0, 4.1, 9.3 and 13.3 uA, about 1 mV of rest level a microampere, while the
limiter XMKL carries 4.5 to 5.4 uA: the limiter holds gk at the level of its replica stack
(XMKA, XMKE, XMKG on 2 uA), and when it is cold or the supply is high that level sits close
enough to the clamp's turn-on that the clamp stays partly on. Both clamps then pull their X
stages on with the two conveyors sharing x, and the conveyors' loops hold x that much higher.

## The rows that show it

Three rows of the macro's configuration run where the rest level is highest. rest_level holds
the dc bench's offset at vd = 0 to the DC transfer's 4 mV at 3.0 and 3.6 V and -40 and 85 C, at
slow and fast process with the R and C of each corner; assert_code0_cold_high and
hysteresis_code0_cold_high run the hyst bench at code 0 at 3.6 V and -40 C. With the conveyor's
2.43 kohm and 0.87 pF Miller pair (signoff sim of the dc and hyst benches, 2026-12-26, extracted
core):

| Process, supply, temperature | Rest level | Code 0 assert, deassert |
|---|---|---|
| slow, 3.0 V, -40 C | 2.76 mV | not run |
| slow, 3.6 V, -40 C | 7.89 mV | 15.30 mV, 6.37 mV (7.61 dB) |
| slow, 3.0 V, 85 C | -0.77 mV | not run |
| slow, 3.6 V, 85 C | 1.21 mV | not run |
| fast, 3.0 V, -40 C | 4.74 mV | not run |
| fast, 3.6 V, -40 C | 10.14 mV | no figure: the flag rises before the ramp has run long enough to fit the averager's lag |
| fast, 3.0 V, 85 C | 0.17 mV | not run |
| fast, 3.6 V, 85 C | 2.21 mV | not run |

## Where the level goes

Operating points of the loaded core at vd = 0 (the dc bench's decks with `op`, the same day,
extracted core), conveyor A:

| Process, supply, temperature | gx - ka | gk - kb | Clamp Vsg - XMKE's Vsg |
|---|---|---|---|
| slow, 3.0 V, -40 C | 60 mV | 68 mV | -8 mV |
| slow, 3.6 V, -40 C | 73 mV | 49 mV | +24 mV |
| fast, 3.6 V, -40 C | 75 mV | 44 mV | +31 mV |
| slow, 3.0 V, 85 C | 21 mV | 106 mV | -85 mV |
| fast, 3.0 V, 85 C | 21 mV | 101 mV | -80 mV |

XMKE sits at the clamp's turn-on, so the last column is how far the clamp is past it. Two
things move together when it is cold. The X stage's gate sits 60 to 75 mV above its replica XMKA
instead of 21 mV, and more at 3.6 V than at 3.0 V: the X stage runs at about 1.1 times XMKA's
current density but with its drain at x, 1.35 to 1.95 V below its source, where XMKA, a diode,
has about 1 V, so the short devices part by their drain voltage. And the limiter's offset above
kb, which comes from XMKL running at a higher density than XMKG, is a subthreshold
difference that shrinks with temperature, 44 to 68 mV at -40 C against about 100 mV at 85 C.

## Attempts

Each is a copy of the tree with the device changed in cells/ddcc.spice and layout/rectifier.py,
drawn again and run on the extracted core (dc bench at the eight crossings above, rect bench at
20 mV and 50 MHz at tt, ss_cold, ff_hot and slow process, 3.0 V and 85 C; 2026-12-26):

| Change | Worst rest level | Mean at 20 mV (tt / ss_cold / ff_hot / ss_hot) |
|---|---|---|
| none (the cells) | 10.14 mV | 0.844 / 0.831 / 0.941 / 0.479 |
| XMKL 8 um instead of 16 um | 4.68 mV | 0.774 / 0.716 / 0.878 / 0.401 |
| XMKL 4 um | 1.20 mV | 0.736 / 0.664 / 0.841 / 0.307 |
| XMKG 64 um instead of 32 um | 6.36 mV | 0.801 / 0.754 / 0.905 / 0.420 |
| XMKA's drain on a cascode from vref (three more devices) | 10.17 mV | not run |

A fourth attempt aimed at the drain voltage: XMKA's drain moved onto a PMOS cascode (1.5u/0.5u)
whose gate follows vref through an NMOS follower (1.5u/1u on 2 uA from the sink mirror), drawn
and extracted with DRC and LVS passed. The rest level did not move (7.91 mV at slow process,
3.6 V and -40 C, 10.17 mV at fast process, 3.6 V and -40 C), because a cascoded diode cannot
give XMKA more drain voltage than its own gate voltage: the operating point put XMKA's drain at
2.64 V, 33 mV above its gate, with the cascode in its linear region. Holding XMKA's drain at x's
level needs a loop that sets its gate from its current, which was not tried.

The first three raise gk's level at every corner alike, so the loser's gate must swing further at every
crossing, and the 20 mV mean falls by more than a tenth where it is already short. None is kept.

## Fix

Not made yet. The limiter's level must follow the X stage's gate as its drain voltage and the
temperature move it, for example a replica of the X stage whose drain sits at x's level, held by a loop rather
than a cascoded diode, and a limiter offset that does not shrink in the cold, while the level stays where
it is at the hot corners, where the handover needs it. The rows stand in signoff/pending.
