# Rectifier core: the rest level at cold and high supply

## What failed

`make crossings` (2026-12-26, extracted core, the conveyor with the 2.43 kohm and 0.87 pF
Miller pair) gives, at fast process, 3.6 V and -40 C with low R and C, a DC error of 10.14 mV at
vd = 0 against the 4 mV of dc_transfer, a mean of 1.124 at 100 mV and 50 MHz against at most
1.1, and no fall of the flag at code 0 after a burst. On the conveyor before, the same run gave
10.14 mV and 1.109, and the schematic 13.7 mV.

## Cause

At vd = 0 both conveyors hold x, and x sits above vref by the rest level. In the cold and at
high supply each keep-alive clamp XMKC still conducts there (9.9 uA at slow process, 3.6 V and
-40 C and 13.3 uA at fast process, 3.6 V and -40 C on the schematic), both X stages are pulled on,
and x rises about 1 mV a microampere of clamp current.

The clamp conducts because the limiter holds the winner's gk at a level taken from a stack of
replicas (XMKA, XMKE, XMKG) that should carry 2 uA, the X stage's density while it loses. The
stack's current comes from XMKB, a 1.1 um wide NMOS on the sink diode's gate, and a device that
narrow carries far more than its width ratio, the more so in the cold. In operating points of the
loaded core at vd = 0 (schematic, 2026-12-26) it carries 3.6 to 5.0 uA at -40 C and 2.5 to 3.3 uA
at 85 C, where its ratio to the sink bias asks for about 1.8 uA at slow process. Each replica then
runs at up to 2.3 times its density, its source-gate voltage grows, and gk's level falls by the
sum of three such steps. The same devices alone (5 um against 1.1 um at 1 um length, the wide
one a diode on 8 uA, slow process) give 3.3 uA at -40 C and 2.2 uA at 85 C where the width ratio
gives 1.76 uA, while three 5 um units in series give 2.53 uA at both.

The X stage's drain voltage, which this note blamed before, matters little. A 200 um X stage on
300 uA with its drain at 1.65 V needs 17 to 23 mV more gate drive than XMKA on 2 uA, and XMKA
with its drain at 1.65 V instead of its gate moves by 2 to 6 mV (single devices, slow process,
-40 to 85 C, 3.0 and 3.6 V).

| Process, supply, temperature | Stack current | gx - ka | gk - kb | Clamp current | Rest level |
|---|---|---|---|---|---|
| slow, 3.0 V, -40 C | 3.62 uA | 67.6 mV | 51.2 mV | 5.3 uA | 4.77 mV |
| slow, 3.6 V, -40 C | 3.93 uA | 80.8 mV | 30.5 mV | 9.9 uA | 11.56 mV |
| slow, 3.0 V, 85 C | 2.50 uA | 26.5 mV | 86.6 mV | 1.0 uA | -0.60 mV |
| fast, 3.6 V, -40 C | 4.99 uA | 81.3 mV | 25.4 mV | 13.3 uA | 13.77 mV |
| fast, 3.0 V, 85 C | 3.16 uA | 24.6 mV | 81.5 mV | 1.4 uA | 0.27 mV |

The table is from the loaded core's operating points at vd = 0 on the schematic, which reads
the rest level higher than the extracted core (11.56 against 7.89 mV at slow process, 3.6 V and
-40 C). The rest level also rises with the supply by itself, by 2 to 3 mV from 3.0 to 3.6 V
whatever the stack carries.

That step, too, is clamp current. With both clamps taken out (drain tied to source), the loaded
core's operating points at vd = 0 put x 0.9 to 2.4 mV below vref at every crossing, with a step
of 0.7 to 1.0 mV from 3.0 to 3.6 V (schematic, 2026-12-27):

| Process, temperature | With clamps, 3.0 / 3.6 V | Without clamps, 3.0 / 3.6 V |
|---|---|---|
| slow, -40 C | 4.73 / 11.52 mV | -2.37 / -1.63 mV |
| slow, 85 C | -0.66 / 1.90 mV | -2.41 / -1.39 mV |
| fast, -40 C | 6.84 / 13.73 mV | -2.04 / -1.34 mV |
| fast, 85 C | 0.22 / 2.84 mV | -1.85 / -0.93 mV |

The clamp conducts once gx - gk passes its threshold, and gx - gk is the stack's three
source-gate voltages less the X stage's and the limiter's. All of them hang from vdd, so the
supply enters through drain voltages. The X stage (0.5 um long) sees 0.6 V more from 3.0 to
3.6 V and needs less gate drive for its current, while the replica XMKR, whose drain is gk, sees
no more. In the operating points at vd = +20 mV at slow process and 85 C, the X stage's current
over the replica's rose by 1.7 to 2.0% from 3.0 to 3.6 V, about what a share higher by 0.008
does.

## The rows that show it

Three rows of the macro's configuration run where the rest level is highest. rest_level holds
the dc bench's offset at vd = 0 to the DC transfer's 4 mV at 3.0 and 3.6 V and -40 and 85 C, at
slow and fast process with the R and C of each corner. assert_code0_cold_high and
hysteresis_code0_cold_high run the hyst bench at code 0 at 3.6 V and -40 C. On the extracted core
(signoff sim of the dc and hyst benches, 2026-12-26) the rest level is 2.76, 7.89, -0.77 and
1.21 mV at slow process and 4.74, 10.14, 0.17 and 2.21 mV at fast process, in the order 3.0 and
3.6 V at -40 C, then 3.0 and 3.6 V at 85 C. At slow process, 3.6 V and -40 C code 0 asserts at
15.30 mV and deasserts at 6.37 mV (7.61 dB). At fast process, 3.6 V and -40 C the hyst bench gives
no figure, because the flag rises before the ramp has run long enough to fit the averager's lag.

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
level would need a loop that sets its gate from its current. That was not tried, because the
drain voltage turned out to be a small part of the fault (Cause above).

A fifth attempt mends the cause. XMKB became three 5 um by 1 um units in series, a third
of the sink diode's 10 uA at every temperature. Drawn, extracted and run as above:

| Process, supply, temperature | Rest level | Mean at 20 mV | Mean at 100 mV |
|---|---|---|---|
| slow, 3.0 V, -40 C (ss_cold) | -0.27 mV (2.76) | 0.716 (0.831) | 1.007 |
| slow, 3.6 V, -40 C | 1.79 mV (7.89) | not run | not run |
| slow, 3.0 V, 85 C (ss_hot) | 0.26 mV (-0.77) | 0.554 (0.479) | 1.012 |
| slow, 3.6 V, 85 C | 2.51 mV (1.21) | not run | not run |
| fast, 3.0 V, -40 C | 0.57 mV (4.74) | not run | not run |
| fast, 3.6 V, -40 C | 2.78 mV (10.14) | not run | not run |
| fast, 3.0 V, 85 C | 1.31 mV (0.17) | not run | not run |
| fast, 3.6 V, 85 C (ff_hot) | 3.64 mV (2.21) | 0.992 (0.941) | 1.095 |
| typical | not run | 0.840 (0.844) | 1.047 |

The cells' figures are in parentheses. Every rest level is now inside 4 mV, and the 20 mV mean
at ss_hot rises, but the mean at 20 mV at ss_cold falls to 0.716 against the 0.8 it meets now, so
this attempt is left out too. The 20 mV mean includes the rest level, 12.7 mV of x for each unit
of the ratio. Taken without it the ss_cold mean is 0.614 in the cells and 0.737 here. So the cells
meet the 20 mV row at ss_cold only through the 2.76 mV that the fault adds at rest.

On the schematic, the stack on two, four and five units gives rest levels of 10.8 to 23.9,
-1.7 to 0.7 and -2.2 to -0.3 mV at the eight crossings, and 20 mV means at ss_cold of 0.756 and
0.741 for four and five units against 0.982 in the cells (operating points and rect bench,
2026-12-26). A 32 or 64 um limiter with three to six units leaves the 2 to 3 mV step between
3.0 and 3.6 V in place.

The first three raise gk's level at every corner alike, so the loser's gate must swing further at every
crossing, and the 20 mV mean falls by more than a tenth where it is already short. None is kept.

## Fix

Not made yet. The stack needs a current that keeps its ratio in the cold, as in the fifth
attempt, and the 20 mV mean at ss_cold must then reach 0.8 on its own, from the handover at slow
process in the cold, without a rest level to lift it. The rest level's step with the supply,
from the replica XMKR's drain voltage, would then be the largest part left. The rows stand in
signoff/pending.
