# The loop through x at rest: both conveyors in parallel

## What was seen

With no input, and at every zero crossing of the signal, both conveyors hold x together. Broken where x feeds both sense pins, and taken by Middlebrook's voltage and current injection, the loop through x had 27.8, 17.4 and 44.8 deg of phase margin at tt, ss_cold and ff_hot, crossing over at 360, 404 and 304 MHz (pm bench at vdpk = 0, extracted core, 2026-12-26). At ss_cold both conveyors still hold x at plus and minus 20 mV, and the joint break there gave 39.3 deg. The conveyor that holds x alone, broken at its own sense pin by the same method, had 59.9, 58.2 and 60.6 deg at plus and minus 100 mV.

The pm bench of the time missed all of this. It ran only at plus and minus 20 and 100 mV, broke the winner's sense pin alone, and took the loop gain by voltage injection. The sense gates' impedance at the crossover is not large against the impedance at x, so voltage injection read 67.9 deg at +100 mV at tt where both injections give 59.9 deg.

## Cause

Above the zero of the Miller pair (RZ in series with CC from gx to x) the loop gain stops falling and runs nearly flat until the higher poles: at tt at rest it was 1.63 at 100 MHz, 1.17 at 200 MHz and 0.86 at 300 MHz, while the phase fell from -85 to -153 deg. With both conveyors driving x, each with its own Miller pair, that plateau stands higher than for one conveyor alone (two nulling resistors and two X stages into one x node), so the crossover moves out along the flat part to where the phase has run out. The level of the plateau scales with RZ, and a flat loop gain makes the crossover, and the margin, swing widely with small changes: adding 50 fF on the comp node at tt moved the margin from 27.8 to 20.1 deg, on folda to 32.5 deg.

The holder's loop, one conveyor with the other clamped by its keep-alive, wants the opposite: the zero's phase advance holds its phase near its 100 to 160 MHz crossover, so its margin falls as RZ falls. At ff_hot and 20 mV, where the loser still conducts, it is the tightest of the holder's breaks.

## Attempts

Each line is a copy of the tree with the Miller pair changed in cells/ddcc.spice and layout/rectifier.py, drawn again, and run with signoff sim on the extracted core (2026-12-26): the pm bench at tt, ss_cold and ff_hot at vdpk = 0, 0.02 and 0.1 (the worst break of each run), and the rect bench's mean at 20 mV, 50 MHz at tt, ss_cold, ff_hot and slow process, 3.0 V and 85 C (ss_hot of the crossings). RZ is rppd of 1 um width, CC a square cmim of the side given.

| RZ length, CC side | Rest (tt / ss_cold / ff_hot) | 20 mV | 100 mV | Mean at 20 mV (tt / ss_cold / ff_hot / ss_hot) |
|---|---|---|---|---|
| 12.8 um (3.36 kohm), 23.1 um (0.80 pF), landed | 27.8 / 17.4 / 44.8 | 65.2 / 39.3 / 62.6 | 59.9 / 58.2 / 60.6 | 0.844 / 0.838 / 0.932 / 0.545 |
| 16 um, 23.1 um | 5.2 / 0.0 / 14.8 | 21.1 / 12.1 / 35.5 | 48.2 / 45.4 / 52.7 | not run |
| 9.6 um, 23.1 um | 75.2 / 64.4 / 77.6 | 64.8 / 72.1 / 58.4 | 67.2 / 71.2 / 61.4 | 0.862 / 0.845 / 0.960 / 0.519 |
| 10 um, 23.1 um | 70.1 / 55.1 / 76.0 | 65.3 / 71.9 / 59.2 | 66.9 / 70.0 / 61.8 | 0.859 / 0.843 / 0.955 / 0.522 |
| 8.8 um, 23.1 um | 81.5 / 80.0 / 78.9 | 63.4 / 71.7 / 56.5 | 66.9 / 72.5 / 60.1 | not run |
| 8 um, 23.1 um | 83.8 / 87.8 / 78.4 | 61.5 / 70.6 / 54.3 | 65.6 / 72.6 / 58.2 | not run |
| 6.4 um, 23.1 um | 81.3 / 89.3 / 74.2 | 56.1 / 65.9 / 49.1 | 60.8 / 68.9 / 53.1 | not run |
| 12.8 um, 28.3 um | 27.2 / 16.7 / 46.2 | 74.5 / 37.1 / 75.2 | 67.2 / 62.5 / 72.1 | not run |
| 8.8 um, 28.3 um | 94.6 / 88.6 / 94.4 | 78.7 / 85.3 / 71.7 | 83.1 / 86.4 / 77.0 | 0.746 / 0.762 / 0.825 / 0.338 |
| 9.6 um, 26 um | 81.6 / 66.4 / 86.4 | 73.4 / 79.3 / 67.2 | 76.2 / 78.2 / 71.2 | 0.796 / 0.797 / 0.883 / 0.417 |
| 10.4 um, 26 um | 67.2 / 46.9 / 81.4 | 73.7 / 77.9 / 68.6 | 74.5 / 74.4 / 71.6 | not run |
| 8.8 um, 24.5 um | 85.6 / 82.9 / 83.6 | 67.8 / 75.8 / 60.8 | 71.7 / 76.7 / 65.0 | 0.835 / 0.823 / 0.932 / 0.455 |
| 9.6 um, 24.5 um | 78.5 / 65.5 / 82.1 | 69.1 / 75.7 / 62.7 | 71.7 / 74.8 / 66.3 | 0.830 / 0.821 / 0.923 / 0.465 |
| 10 um, 24 um | 71.8 / 55.4 / 78.8 | 68.0 / 74.2 / 62.0 | 69.8 / 72.2 / 65.0 | 0.839 / 0.828 / 0.932 / 0.488 |
| 9.2 um (2.43 kohm), 24 um (0.87 pF), in the cells | 81.4 / 74.5 / 81.5 | 67.0 / 74.5 / 60.3 | 70.2 / 74.6 / 64.0 | 0.844 / 0.831 / 0.941 / 0.479 |

A third capacitor straight from gx to x (8.2 or 11.5 um square, with or without the lower RZ) bounded the plateau too, but cost the holder 4 to 9 deg at every amplitude, and was not kept.

The runs show the two levers. RZ sets the rest margin, which falls off a cliff once RZ passes about 10 um (9.6 to 10.4 um took ss_cold from 64 to 47 deg at CC 24.5 to 26 um). CC buys the holder's margin but adds Miller charge to every handover, and the mean at 20 mV falls with it, most at slow process, 3.0 V and 85 C.

The lower RZ also lifts the mean at the top of the code range. At 160 mV, 50 MHz and ff_hot (rect bench, same copies) RZ of 9.6 um with the old CC gave 1.103, 8.8 um with 24.5 um 1.104, 9.6 um with 24.5 um 1.097, 10 um with 24 um 1.096 and the cells' 9.2 um with 24 um 1.103, against 1.080 on the landed conveyor and the 0.9 to 1.1 of that printed row.

## Result

The cells take 9.2 um of rppd (2.43 kohm at tt) and a 24 um cmim (0.87 pF). The rest margin stands about 10% in RZ below the cliff, the holder's worst margin (ff_hot, 20 mV) is 60.3 deg, and the 20 mV mean holds at the three CI corners (0.844, 0.831 and 0.941 against at least 0.8). The mean at 20 mV at slow process, 3.0 V and 85 C, a listed miss, falls from 0.545 to 0.479; RZ of 9.6 um with the old CC would have cost it less (0.519) but left 58.4 deg at ff_hot and 64.4 deg at rest at ss_cold, 3% in RZ from the cliff. The mean at 160 and 200 mV at ff_hot, a printed row, now misses by 0.003, and the printed code-0 threshold with mismatch reaches 25.8 mV in one sample (24.3 mV before, with part of the mismatch draws moved by the new cmim); both stand in signoff/pending. One bench needed a solver setting: the hyst bench at ss_cold, code 7 found no operating point in 100 iterations with this RZ, and takes 1000; it then gives 2.91 dB, as the landed conveyor gave with 100. The CI run is recorded in the verification notes.
