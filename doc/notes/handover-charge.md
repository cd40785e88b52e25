# Handover charge: the conveyor at small signals

At 50 MHz the landed conveyor rectifies 100 mV well and 20 mV not at all. This note works out
why from the operating point, fits the charge model of the architecture (Handover charge) to a
sweep, lists where one conveyor's offset comes from, and records the candidates and the
attempts on the third design point.

## The landed conveyor at a handover

Operating point of the loaded core (benches/core.inc, schematic, tt), from a hand deck of `op`
runs at vd = +100 mV and +20 mV (build/op/op.sp, outside the project). Conveyor A holds x and B
is the loser. Figures are per conveyor, summed over the four instances of each group.

| Figure | vd = +100 mV | vd = +20 mV |
|---|---|---|
| x - vref | 100.3 mV | 20.2 mV |
| winner's gate gxa | 2.442 V | 2.445 V |
| loser's gate gxb | 2.523 V | 2.519 V |
| gate swing dV_h between the two | 81 mV | 74 mV |
| winner's X stage | 414 uA | 405 uA |
| loser's X stage (its keep-alive share) | 213 uA (0.34) | 221 uA (0.35) |
| pair 1, gm of one side (the handover's drive, gm1) | 0.54 and 0.83 mS | 0.67 and 0.73 mS |

Both gates must move by dV_h at every zero crossing. While both X stages conduct, their sum is
held by the sink, so x stays near vref and pair 2 sees almost nothing, and the charge comes from
pair 1 alone, at gm1 |vd|. The charge on one gate:

| Part of C_g | Capacitance | Charge at 81 mV |
|---|---|---|
| X-stage gates, 4 x 50u/0.5u (Cgg) | 289 fF | 23 fC |
| replica gate (Cgg) and clamp source | 40 fF + 13 fF | 4 fC |
| top and cascode drains, X-stage Cgd | about 25 fF | 2 fC |
| wiring, extracted gx (52 fF) and its route to the bias switch (15 fF) | 67 fF | 5 fC |
| Miller pair, 0.8 pF cmim behind 2.4 kohm | 800 fF | 65 fC |
| total | about 1.23 pF | about 100 fC |

With gm1 = 0.70 mS at balance, r = Q_h omega / (gm1 A) is 2.2 at 20 mV and 50 MHz, and 0.9 at
50 mV. The Miller pair holds two thirds of the charge, the gate swing sets the rest.

## The sweep and the fitted r

`make bandwidth` runs the rect bench at 20, 50 and 100 mV from 5 to 100 MHz (tt, extracted core)
and fits r = 2 (1 - mean) through the origin over the points above the cliff (mean at least 0.5).
On the landed design (run of 2026-12-25, build/bandwidth_landed):

| Peak | 5 MHz | 10 | 20 | 30 | 50 | 70 | 100 | r at 50 MHz (fit) |
|---|---|---|---|---|---|---|---|---|
| 20 mV | 1.010 | 0.957 | 0.853 | 0.771 | 0.074 | 0.074 | 0.074 | 0.72 |
| 50 mV | 1.006 | 0.988 | 0.959 | 0.934 | 0.873 | 0.370 | 0.030 | 0.24 |
| 100 mV | 1.005 | 0.998 | 0.990 | 0.989 | 0.984 | 0.961 | 0.551 | 0.26 |

The bench starts from held levels of x and the gates (benches/start.inc) and averages the last
120 ns, or the last two periods below 16.7 MHz, so its low-frequency figures sit above the
architecture's sweep of the schematic macro after a 1 us settle. The fit at 20 mV gives 0.72 at
50 MHz against 2.2 by hand, and r grows faster than in proportion to frequency near the cliff
(0.09, 0.29 and 0.46 at 10, 20 and 30 MHz), so the fit through the origin reads low there. At
50 mV the fit (0.24) matches the measured point (0.25), and r at 20 mV is 3.0 times r at 50 mV
against 2.5 from 1/A. The cliff at 20 mV lies between 30 and 50 MHz, at r between 0.5 and
about 1.

## Where one conveyor's offset comes from

`make offset-groups` runs the offset bench (20 fixed-seed samples, both conveyors, schematic,
tt) with the kit's mismatch switched off (mm_ok=0) on every device outside one group.

| Group | Landed conveyor | With the mirror degenerated |
|---|---|---|
| input pairs | 1.04 mV | 1.06 mV |
| NMOS mirror | 2.54 mV | 0.73 mV |
| fold tops | 0.70 mV | 0.65 mV |
| tails | 0.07 mV | 0.07 mV |
| cascodes and their bias | 0.14 mV | 0.07 mV |
| X stage and keep-alive | 0.01 mV | 0.01 mV |
| rppd (nulling and degeneration resistors) | not run | 0.26 mV |
| all at once | 2.73 mV | 1.29 mV |

The mirror carries the pair and top currents, 400 uA a side, at a gm/Id of 3.7 /V, so its
threshold mismatch appears at the input multiplied by gm_mirror / gm1, about 2. Making it larger
would put its gate capacitance back on folda, inside the loop. A source resistor of about
5.2 kohm under each 100 uA instance (gm R near 1.9) divides the threshold term by about 3, and
the gate capacitance is bootstrapped by the same factor as the node impedance rises, so the
folda pole hardly moves. The resistor must be wide, because the kit's rppd has an absolute width
error of 0.01 um: at w = 1 um the resistors alone gave about 1.1 mV, at w = 4 um (l = 80 um)
0.26 mV. The cascode bias vcn rises by the same IR drop through ten such resistors at a tenth of
the current, so that foldb keeps the diode's own drain voltage (without it the systematic
offset was -5.9 mV, with it -1.6 mV).

## Attempts on the third design point

The design point (architecture, Handover charge) asks for r at most 0.3 at the slow-hot
crossing, x - vref within 15% of the input's peak at 100 mV, one conveyor's offset sigma at
most 1.5 mV, a keep-alive share set by device ratios, and at most 2.5 mA. Each attempt below was
a copy of the project outside it, run with `signoff sim signoff/ocadet.toml ... --schematic`
(rect at 50 MHz, pm at +-20 and +-100 mV, offset_rect with 20 fixed samples, idd, dc and ipd)
on 2026-12-25. The charge each predicts was written before its first rect run, except in attempts 3, 5a, 5b
and 7, where it was worked out afterwards. Every figure
is from the schematic, so the rect means run below the extracted core's (the landed core gives
0.026 at 20 mV and 0.90 at 100 mV on the schematic against 0.074 and 0.984 extracted).

| # | Change | Predicted | Mean at 20 / 50 / 100 mV (tt) | Peak at 100 mV | Phase margin +-20 / +-100 mV (tt) | Share tt / ss_cold / ff_hot | Offset sigma | idd |
|---|---|---|---|---|---|---|---|---|
| 1 | keep-alive reference from a copy of the sink's stack (1/25), replica 1/10 of the X stage with its drain held at x by a cascode, a weak gk limiter; Miller pair kept | Q_h 40 fC, r 0.7 to 0.95 | 0.92 / 1.06 / 1.105 | 1.25 | 56.7 / 65.6 deg | 0.436 / 0.450 / 0.433 | 2.0 and 2.8 mV | 2.455 mA |
| 2 | compensation off the gate: 1.6 pF from x into foldb behind 1 kohm; share by a 3/70 copy of the sink; clamp in its own well on gx; gk limiter gated by x | Q_h 11 to 16 fC, r 0.25 to 0.4 | 1.35 / 1.14 / 1.09 | 1.41 | 59.0 / 81.8 deg | 0.452 / 0.454 / 0.441 | 2.9 mV | 2.443 mA |
| 3 | share by a 0.43/5 copy of the sink against a 1/5 replica, clamp in its own well, gk limiter biased from the tops' gate, Rz 3.1 kohm, sink 600 uA | Q_h 40 fC, r 0.95 | 0.84 / 1.01 / 1.07 | 1.12 | 59.6 / 64.7 deg | 0.440 / 0.433 / 0.445 | 2.9 mV | 2.477 mA |
| 3b | attempt 3 with the mirror degenerated (as in the offset table) | | 0.64 / - / 1.009 | 1.15 | 56.7 / 63.1 deg | | 1.29 mV | |
| 4 | attempt 3b with a current-mode keep-alive: the replica's deficit against 0.47/5 of the sink meets a diode and is mirrored with a gain of 20 (or 5) into gx | Q_h 35 fC, r 0.8 | gain 20: oscillates at 330 MHz; gain 5: 1.13 / - / 0.97 | 3.1; 1.21 | not run | gain 5: 0.25 at 100 mV | not run | not run |
| 5a | attempt 3b with the winner's gk limited to a level from a 2 uA stack of replicas under vdd (the X stage at the loser's share, the clamp at its turn-on, the limiter), so that the rest level follows the gx at which a handover starts; Rz 3.6 kohm | Q_h 37 fC, r 0.88 (worked out after the first run) | 0.80 / 1.03 / 1.10 | 1.19 | 59.7 / 60.8 deg | 0.440 / 0.433 / 0.445 | 1.0 and 1.07 mV | 2.481 mA |
| 5b | attempt 5a's aim with the compensation of attempt 2 (1.6 pF from x into foldb behind 2 kohm), a 40u clamp, and the limiter's level from four PMOS diodes under vdd held by 0.3 pF | Q_h 13 fC, r 0.31 (worked out after the first run) | 0.71 / 0.81 / 0.84 | 1.16 | 65.2 / 68.4 deg | 0.442 / 0.436 / 0.447 | 1.08 and 1.40 mV | 2.474 mA |
| 6 | attempt 5a with 0.5 pF of cmim holding the limiter's level kg, which the limiter's own gate had lifted by 0.3 V at each input peak | Q_h 37 fC, r 0.9 | 0.82 / 0.99 / 1.05 | 1.15 | 61.6 / 62.0 deg | 0.440 / 0.433 / 0.445 | 1.09 and 1.40 mV | 2.480 mA |
| 7 | attempt 5a with 1.3 pF from x into foldb behind 1.7 kohm in place of the Miller pair, and 0.3 pF on kg | Q_h 11 fC, r 0.26 | 0.82 / 0.89 / 0.91 | 1.20 | 63.0 / 71.4 deg | 0.440 / 0.433 / 0.445 | 1.09 and 1.40 mV | 2.479 mA |

Every attempt with the share set by ratio finishes the handover at 20 mV and keeps the share
within 0.43 to 0.45 at all three corners, so finding 23 is fixed by the reference alone: a
copy of the sink's own stack held the share to 0.437 to 0.454 with or without the replica's
drain held at x. The DC error stays near 0.5 mV and the power-down current under 50 nA.

None follows |vd|. In each run x lags |vd| by 2 to 4 ns after a crossing and then overshoots,
so the means above are partly an overshoot's area returning a lag's (peaks of 1.29 to 2.0 at
20 mV). Attempt 3 at the other corners gave 0.67 at 20 mV and a peak of 1.32 at ss_cold, and a
mean of 1.14 at 100 mV at ff_hot, which would break the locked rectifier row. Attempt 3b at
the three corners gave 0.64, 0.50 and 0.93 at 20 mV and 1.009, 0.973 and 1.080 at 100 mV.

Attempt 5a is the first to meet the 20 mV aim at every corner: 0.80, 0.81 and 0.86 at tt,
ss_cold and ff_hot, with x following |vd| 2 to 3 ns late and no overshoot at 20 mV (peak 0.99,
0.90 and 1.05). At 100 mV it still fails. x falls slowly after each peak, reaches only about
27 mV at the crossing and then overshoots to 1.18 to 1.21 of the peak, and the mean at ff_hot
is 1.129, above the locked row's 1.1. The margin at ff_hot is 55.2 and 57.5 deg. Its winner's
gk still rises about 0.4 V at the input's peak, because the limiter (a PMOS from source to gate)
is not stiff against the transient excess, and the loser's end of the swing is the clamp's
overdrive at the fold imbalance (about 140 uA at 100 mV), which only a wider clamp reduces.
Attempt 5b keeps the margin with the compensation in foldb (55.6 to 86.5 deg over the corners)
but its limiter level, referred to vdd through PMOS diodes, sits 0.12 to 0.25 V below the
clamp's turn-on, and that was too far at tt and ss_cold (0.71 and 0.57 at 20 mV). An earlier
trial of it with the level from an NMOS follower of gx gave 0.85 at 20 mV at tt but turned
the winner's clamp on at ff_hot (46 uA), where x then sat 76 mV above vref.

Attempt 6 is the best so far and meets every aim on the schematic but one. The mean at 20 mV is
0.815, 0.832 and 0.878 and at 100 mV 1.048, 1.039 and 1.079 at tt, ss_cold and ff_hot, the peak
at 100 mV 1.148, 1.116 and 1.186, the margin 61.6 / 62.0, 67.1 / 63.7 and 57.4 / 59.4 deg, the
power-down current 125 nA at ff_hot and the wake 446 ns at tt. Only the peak at ff_hot misses.
Every further trial on it (a larger reference, a share of 0.46, Rz from 3.0 to 5 kohm, a lower
kg, a cascoded replica) traded mean against peak along one line, with their sum near 2.27 at
ff_hot, so the overshoot left is the fight itself: the new loser's gk must fall about 0.45 V to
sink the fold's 130 to 150 uA on a few microamperes of replica deficit, the new winner takes x
2.3 ns after the crossing, and it is released with 47 to 70 mV of error. A two-pole model of
the measured loop tracking |vd| peaks at 1.06 at most, so the linear loop is not the cause.
Attempt 7 showed why x falls too slowly after each peak with the compensation in foldb: only
(1 - 2k) I_sink, about 72 uA, is free to discharge x and both Cc, and the loser's own Cc path
turns its X stage on harder as x falls (225 to 290 uA), leaving about 20 uA. Its mean at
100 mV at ss_cold was 0.892, below the locked row.

Attempt 6's conveyor differs from the landed one as follows (schematic; the ddcc gains the
ports gsink and ib_sink, which the rectifier joins to the sink's bias). Every NMOS mirror device
gets its own 4u x 80u rppd to vss, vcn is lifted through ten 1u x 20u rppd above XMV1, the
sink's seven mirror units shrink from 50u to 48u (about 600 uA, paying for the references), and
the keep-alive and compensation become:

```
XMKR gk gx vdd vdd sg13_hv_pmos w=40u l=0.5u      replica, 1/5 of the X stage
XMKN gk ib_sink kn vss sg13_hv_nmos w=7.2u l=0.5u 0.43/5 of the sink cascodes
XMKS kn gsink vss vss sg13_hv_nmos w=29u l=1u     0.43/5 of the sink mirror
XMKC vss gk gx gx sg13_hv_pmos w=20u l=0.5u       clamp in its own well on gx
XMKA ka ka vdd vdd sg13_hv_pmos w=1.5u l=0.5u     X stage at 2 uA (the loser's share density)
XMKE kb kb ka ka sg13_hv_pmos w=20u l=0.5u        clamp at its turn-on, own well
XMKG kg kg kb kb sg13_hv_pmos w=32u l=0.5u        limiter replica at a lower density, own well
XCKG kg vss cap_cmim w=18.3u l=18.3u              0.5 pF holding kg
XMKB kg gsink vss vss sg13_hv_nmos w=1.1u l=1u    2 uA from the sink mirror
XMKL kd kg gk gk sg13_hv_pmos w=16u l=0.5u        limiter, own well on gk
XMKD kd ib_sink vss vss sg13_hv_nmos w=8u l=0.5u  limiter return, off in power-down
XRZ gx comp vss rppd w=1u l=12.8u                 3.6 kohm
XCC comp x cap_cmim w=23.1u l=23.1u               0.8 pF, as landed
```

with as, ad, ps and pd on every MOS, as in the landed cells.

## The mirror degeneration on the drawn core

The degenerated mirror was tried alone on the landed conveyor, drawn and extracted (2026-12-25,
`signoff run` of both configurations, not landed). Each side's four mirror devices shared one
source over a mesh of sixteen 4u x 20u rppd (1.3 kohm a side), and vcn was lifted by sixteen
1u x 20u pieces, the count at which the dc bench's offset returned to the plain mirror's (0.28
against 0.33 mV, schematic; ten gave -1.69 mV, fourteen -0.37 mV). On the schematic one
conveyor's sigma was 1.07 and 1.11 mV and the margin 65.1 / 60.0 deg; extracted, the offset
bench gave 1.63 and 1.26 mV (20 samples). The drawn core grew from 48,698 to 102,070 um2, DRC
and LVS passed, and the mean at 100 mV, 50 MHz fell to 0.999, 0.709 and 1.084 at tt, ss_cold
and ff_hot, so core_rectifier_50m failed at ss_cold (0.909 before), and the 100 MHz mean fell
from 0.55 to 0.015 at tt. The degeneration lowers the loop's unity gain (122 to 100 MHz on the
schematic) and its layout lengthens the loop's wiring, and the landed conveyor had no speed to
give. It belongs with the faster conveyor of attempt 6, whose schematic already carries it.

## The threshold row on another draw

The mismatch samples are drawn device by device in netlist order, so any change to the drawn
core draws every sample anew. Bringing each X stage's supply out on a pin of its own (for a
share bench that reads each X stage's current on the extracted core) changed only the wiring
of the core, and on the new draw threshold_code4 gave 35.9, 36.2 and 36.9 mV in 3 of its 20
ff_hot samples, below the 37.5 mV window (clean-clone CI run of 2026-12-25 at 54a5220, exit 2),
while the landed draw gives 38.1 mV at worst. The row therefore holds on the landed draw only,
as finding 24's margins of 0.4 and 0.6 mV suggested, and the offset fix is what makes it hold
on any draw. The share bench and the pins were taken out again for that reason. On that run
the keep-alive share was 0.382, 0.356 and 0.396 at tt, ss_cold and ff_hot and the sum of the
two shares at most 0.857 over 20 samples at each corner (share bench, extracted core).

## What limits the attempts

The first stage no longer limits the handover once the share is near 0.45. The keep-alive's
own comparison node gk does. It is a high-impedance node between the replica and the
reference, and between winner and loser it must swing 0.6 to 2 V on a few microamperes of
replica-minus-reference current, so the clamp catches the loser 1.5 to 2 ns late. Meanwhile
the winner's gate winds up, and x overshoots once the clamp acts. A limiter on gk cut the swing
to 0.6 to 1.1 V but did not remove it, because its level comes from a fixed bias while the
clamp's turn-on follows gx.

A proportional current-mode keep-alive (attempt 4) cannot replace the integrating node. With a
current gain N the loser settles at a deficit of I_up / N, where I_up is the fold imbalance that
the clamp must sink (136 uA at 100 mV, 28 uA at 20 mV, op of attempt 3). The share therefore
falls by Delta I_up k_r / (N I_sink) between 20 and 100 mV (k_r the replica ratio), while the
local loop gain is about gm_r N Z_gx, and above 64 MHz Z_gx is mostly Rz into a held x. In the
product N and k_r cancel:

    share drop x loop gain = Delta I_up gm_X Rz / I_sink = 108 uA x 2 mS x 3.1 kohm / 603 uA = 1.1

A share drop under 0.03 needs a local gain near 40 at 100 MHz with two mirror poles in the
loop, which oscillates (gain 20 rang at 330 MHz; gain 5 was stable with a share of 0.25).

The charge is still too large as well. The gates of winner and loser sit 29 mV apart at
100 mV with a share of 0.44 (op of attempt 3), so with the Miller pair kept Q_h is about 35 fC
and r about 0.8 at 20 mV even with an instant catch. Reaching r = 0.3 needs the compensation
off the gate as in attempt 2, and attempt 2's margin at +-20 mV (59 deg) sits at the edge.

Attempt 6 followed from the reasoning below and is now the base for the next attempt.
Attempt 5a was the base then. It keeps the ratio reference, the degenerated mirror
and the replica-stack limiter, and what is left is the winner's overshoot at 100 mV, which
lifts the ff_hot mean past the locked row. Two levers remain untried: a limiter with gain in
front of it, so that the winner's gk cannot rise at the input's peak, and the compensation
into foldb of attempt 5b, whose charge (13 fC) is a third of 5a's, with 5a's stack setting the
limiter's level in place of 5b's diodes. The clamp's own overdrive at the fold imbalance sets
0.3 V of gk swing at 100 mV even at 40u, so a clamp near 80 to 100u would be needed for the
200 mV aim. Any candidate's figures must be read from the waveform, at all three corners,
before a mean is trusted, and the chosen conveyor then needs its layout, the share rows on the
extracted core and the taps set again from its transfer.

## What the landing changed from attempt 6

Attempt 6 is now in cells/ddcc.spice and cells/rectifier.spice and drawn in layout/rectifier.py
(design note on the rectifier layout). The landing changed it in these places, each for a
figure of the drawn core:

| Item | Attempt 6 (schematic) | Landed | Why |
|---|---|---|---|
| sink mirror units | 7 x 48 um | 7 x 45 um | drawn as nine-micron fingers, 48 um gave 642 uA instead of 603 uA (design note on the drawn keep-alive share) |
| keep-alive reference XMKN / XMKS | 7.2 um / 29 um | 7.4 um / 27.8 um | share 0.44 at tt on the extracted core; 0.443 took the ff_hot mean at 100 mV to 1.074 |
| each X stage's supply | vdd | a port of its own (vx), joined to vdd in the macro | the share bench reads each X stage's current on the extracted core |
| offset of the degenerated mirror | 1.30 mV DC error, schematic | no trim | drawn, the signal offset is -0.52, -0.90 and +0.22 mV at tt, ss_cold and ff_hot (dc bench, extracted core), so the extra lift of finding 31 was not spent |
| comparator base and legs 1 and 2 | landed legs | base 1.245 um, leg 1 l = 11.5 um, leg 2 l = 7.8 um | finding 32, design note on the hysteresis legs |
| taps | landed | set once from the extracted typical transfer (cells/ladder.py) | every code inside its window at tt |

Figures of the landed design (the clean-clone CI run at 606d74d of 2026-12-26, extracted core):

| Figure (50 MHz) | tt | ss_cold | ff_hot | Attempt 6, schematic |
|---|---|---|---|---|
| mean at 20 mV | 0.844 | 0.838 | 0.932 | 0.815, 0.832, 0.878 |
| mean at 50 mV | 0.975 | | | 0.986 at tt |
| mean at 100 mV | 1.028 | 1.013 | 1.061 | 1.048, 1.039, 1.079 |
| peak at 100 mV | 1.074 | 1.040 | 1.111 | 1.148, 1.116, 1.186 |
| mean at 160 and 200 mV | 1.055, 1.040 | 1.033, 1.017 | 1.080, 1.080 | |
| mean at 100 mV, 100 MHz | 1.050 | 1.032 | 1.089 | 1.088, 1.074, 1.118 |
| phase margin, +-20 / +-100 mV | 68.8 / 68.1 deg | 72.1 / 68.0 deg | 65.5 / 67.0 deg | 61.6 / 62.0, 67.1 / 63.7, 57.4 / 59.4 deg |
| keep-alive share (smaller of the two) | 0.439 | 0.431 | 0.445 | |
| supply current | 2.483 mA | | | 2.4805 mA |
| hysteresis at code 0 | 2.39 dB, assert 21.8 mV | 2.51 dB | 2.36 dB | 1.505 dB on the landed taps |

The peak at 100 mV now meets its row at every corner on the extracted core, with no attempt
on it. Why the drawn core peaks less than attempt 6's schematic was not analysed; the sink and
reference were resized and x carries the drawn wiring, and either may damp the loop's peaking
at the second harmonic. The peak figure is now a gating row with 3.4%
of its limit left at ff_hot, which a change of share or of the wiring on x can take.

The supply current keeps 17 uA of its 2.5 mA limit at tt. The X stages take 603 uA and the rest
of the core 1727 uA (idd breakdown on the schematic), so a leaner bias of the fold is where the
next change should take current from, before any device is added.

`make bandwidth` on the landed core (2026-12-26, rect bench at tt, extracted core) fits r at
50 MHz to 0.39 at 20 mV, 0.05 at 50 mV and about zero at 100 mV, against about 0.7 at 20 mV on
the last landing's conveyor. At 20 mV the mean is 0.97 at 5 MHz, 0.84 at 50 MHz and 0.56 at
100 MHz (doc/bandwidth.png).
