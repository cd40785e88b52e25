# Conveyor at speed: pole list, handover and the attempts on the new design point

## Operating point of the conveyor holding x

Loaded core (benches/core.inc), vd = +100 mV, so conveyor A holds x and B is the loser.
Schematic at tt, from an `op` run of the committed cells (device groups summed over their
instances).

| Group | Id | gm | gm/Id | Cgg |
|---|---|---|---|---|
| X stage A (4 x 50u/0.5u) | 414 uA | 2.97 mS | 7.2 /V | 289 fF |
| X stage B, held by the keep-alive | 213 uA | 2.00 mS | 9.4 /V | 276 fF |
| pair 2, sense device (xs) | 63 uA | 0.54 mS | 8.7 /V | 293 fF |
| pair 2, y3 device | 132 uA | 0.83 mS | 6.3 /V | 306 fF |
| mirror diode at folda (4 x 12u/2u) | 390 uA | 1.43 mS | 3.7 /V | 289 fF |
| output cascode (4 x 20u/0.5u) | 195 uA | 2.39 mS | 12.2 /V | 87 fF |
| gx-side top (4 x 37.5u/2u) | 195 uA | 0.88 mS | 4.5 /V | 966 fF (gate on ib) |
| shared sink cascodes (7 x 12u/0.5u) | 627 uA | 4.86 mS | 7.8 /V | 104 fF |

The loop's transconductance is that of pair 2 with one gate on xs, 2 gm3 gm4 / (gm3 + gm4) =
0.66 mS at 100 mV (0.8 mS at balance, where both devices carry 100 uA).

## Pole list

| Node | Conductance | Capacitance | Pole or role |
|---|---|---|---|
| gx (Miller node) | about 1.5 uS (top and cascode outputs) | X-stage gate 0.29 pF, top and cascode drains, replica gate, Miller pair | dominant pole; unity gain Gm / (2 pi Cc) = 131 MHz with Cc = 0.8 pF (pm bench: 129 MHz) |
| x | X-stage gm 2.97 mS | both X-stage drains, sink cascodes, both sense gates, averager input, about 1 pF | second pole gm_X / (C_gx C_x / Cc + C_gx + C_x), near 400 MHz; the 2.4 kohm rppd in series with Cc puts a left-half zero near 80 MHz that takes back most of the lag |
| folda (mirror diode) | 1.43 mS | four diode and four mirror gates 0.58 pF, pair and top drains | about 300 MHz, in half of the signal path only, so a doublet with its zero near 600 MHz |
| foldb (cascode source) | 2.39 mS | pair drains, cascode source and Cgs, mirror drains, about 0.3 pF | about 1.3 GHz |
| cs2 (pair 2 source) | 1.38 mS | tail drains, pair sources and Cgs | above 1 GHz, follows xs by 0.4 |
| gk (keep-alive sense, loser only) | replica drain and 30 uA sink | clamp gate, replica and sink drains, about 45 fF | local loop of the loser's keep-alive; slews about 1 V between its two states |

The first cut's mirror was a cascoded diode of eight 24u/4u devices: its gate node carried
about 2.3 pF and rang with the fold node below it, a pole pair near 100 MHz inside the loop.
The plain diode at folda, with vcn raised to 2.1 V so that foldb sits at the diode's own drain
voltage, removes the ringing; shortening the mirror alone (L = 1 um) gave only 2 to 3 degrees,
so the gx and x nodes, not the mirror, set the margin.

## Handover

At a zero crossing the new winner's X stage must go from the keep-alive share to the rest of
the sink. At tt its gate moves from 2.52 V (213 uA) to 2.44 V (414 uA), 81 mV, across the
gate node and the Miller pair, about 1.25 pF, so 0.1 pC. The first stage can drive at most
its 200 uA tail into it, 0.5 ns of pure slewing even with a large error, and a small error
drives only Gm e: 0.1 pC at 0.66 mS takes 30 ns at 5 mV. The 0.6 ns aim therefore needs the
gate swing times its capacitance to fall about fivefold, which the Miller pair that holds the
phase margin does not allow. Compensation into the fold node (Cc from x to foldb) does not
charge Cc at the handover, but with the loser's keep-alive on x it gave 27 to 39 degrees
(attempts 1 and 2).

The same charge sets the small-amplitude behaviour. While the loser has not reached its
keep-alive share, both conveyors drive x and x settles near the average of their targets,
about vref. The width of that region in vd is roughly (1 - 2k) I_sink / (2 T gm_X), with k
the keep-alive share and T the loop gain at 50 MHz (about 2.6): 15 mV at tt. Below about
35 mV peak the loser never reaches its clamp within a half period, and the mean at 20 mV
collapses to 0.03 of 2A/pi. Raising k towards one half narrows the region, but the share
moves with corner (34% at tt, 28% at ss_cold, 37% at ff_hot, op of the committed cells). A
replica of 18.2 um instead of 22.5 um lifted the mean at 32 mV to 0.93 at tt and left 20 mV at
0.08; one of 16 um made the share pass one half at ff_hot, where both conveyors then pushed x
up to the supply (hand-run, schematic).

## Attempts on the new design point

All figures are from the schematic. "Hand-run" means ngspice decks of the loaded core
(benches/core.inc) with a 50 MHz sine of the given peak and the loop probe of benches/pm.sp,
at the tt, ss_cold and ff_hot models of signoff/ocadet.limits.toml, run outside the project.
The last attempt is the committed design, whose figures come from the project's benches.

| Attempt | Change | Phase margin (100 / 20 mV) | Mean at 100 mV, 50 MHz | Other |
|---|---|---|---|---|
| 1 | first cut with a 6u/1u cascoded-diode mirror, a current-sensed keep-alive (replica 1/17.5 of the X stage against 10 uA, PMOS clamp) and 0.15 pF from x into foldb | 16.6 / 25.2 deg at 195 / 141 MHz, tt | x oscillates, no figure | the loser's keep-alive loop rings with x |
| 2 | small X stage (4 x 5u or 10u at 0.6 V of overdrive) for a small gate node, 0.35 to 0.8 pF into foldb, plain diode mirror | 23 to 38 deg at 116 to 236 MHz, tt | 1.04 to 1.17 with 60 to 160 mV spikes, tt; 0.15 or less at 20 mV | the high-overdrive X stage widens the region where both conveyors conduct; with B's X stage held ideal the winner alone had 58 deg at 130 MHz, so the loser cost about 20 deg |
| 3 (committed) | X stage back to 4 x 50u/0.5u, Miller pair 0.8 pF with 2.4 kohm of rppd, plain 12u/2u diode mirror, keep-alive replica 1/8.9 of the X stage against 30 uA with a 10u clamp, sink cascodes 12u wide | 63.0 deg at 129 MHz, tt (pm bench); hand-run: 68.9 / 68.9 at ss_cold, 56.6 / 55.6 at ff_hot | 0.899 tt, 0.777 ss_cold, 0.994 ff_hot (hand-run, schematic) | DC transfer error 0.45 mV (dc bench); 2.43 mA (idd bench); one conveyor's offset sigma 2.72 mV (make sigma) |

Variants of attempt 3 that were run and not kept (hand-run, schematic):

| Variant | Phase margin | Mean at 100 mV (tt / ss_cold / ff_hot) | Why not kept |
|---|---|---|---|
| keep-alive at 60 uA with a 5u clamp | 65.2 / 83.8 / 58.4 deg | 0.81 / 0.70 / 0.90 | a faster catch removes the overshoot that lifted the mean |
| mirror at L = 4 um (6u/4u) | 65.5 / 73.0 / 57.7 deg | 0.87 / 0.64 / 1.09 | offset sigma 1.77 against 2.36 mV (12 samples), but a wider spread of the mean over corners |
| Miller pair 0.7 pF, 2.3 kohm | 56.5 / 57.4 / 55.7 deg | 0.91 / 0.83 / 0.97 | ff_hot margin at the edge |

## Drawn and extracted

With the core drawn and extracted, the conveyor is faster than its schematic: the X stage,
tops and cascodes are drawn as two-finger devices with shared drains, and the wiring of gx
came to 52 fF. The signoff run of 2026-12-25 gives (extracted core, whole macro):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| mean at 100 mV, 50 MHz | 0.984 | 0.909 | 1.049 |
| phase margin at 100 mV | 74.3 deg, 131 MHz | 78.5 deg, 157 MHz | 67.2 deg, 119 MHz |
| phase margin at 20 mV | 71.0 deg, 104 MHz | 77.8 deg, 122 MHz | 62.7 deg, 95 MHz |

At tt the mean is 0.074 at 20 mV, 0.060 at 25 mV, 0.59 at 32 mV, 0.79 at 40 mV and 0.87 at
50 mV (signoff sim ... rect --at apk, extracted core), and avg rests 0.95 mV above vref with
no input (release bench, no mismatch). The taps are set from these figures.

## Why nothing is handed over below about 30 mV

A hand run of the schematic loaded core at tt (benches/core.inc, 50 MHz, 20 ps step, outside
the project, 2026-12-25) shows what happens below the dead zone. At 20 mV peak x stays within
about 3.6 mV of vref over the whole period (mean 0.026 of 2A/pi), while the two X-stage gates
swing in antiphase by about 55 mV each and lag vd by about a quarter period. Both X stages
conduct throughout. Their sum is fixed by the sink, so moving current from one to the other
does not move x, and nothing in that differential mode feeds back: the gates simply integrate
vd. Only once the loser falls to its keep-alive share does its clamp hold it, and only then does
x follow the winner. At 20 to 30 mV peak the integral over a half period does not get there, so
x never leaves vref. At 100 mV the handover happens, but x overshoots to about 150 mV above
vref after each crossing, and that overshoot lifts the mean (0.90 of 2A/pi in this run).

This points at the keep-alive share as the lever for small inputs. A loser held closer to half
of the sink leaves less current to move before the winner takes x, but it leaves the winner less
current and gain, and with mismatch the two clamps must never both hold more than half of the
sink. The variant with a 60 uA keep-alive above lowered the mean at 100 mV, and its small-signal
figures were not run. Any such change also moves the drawn core, its taps and the threshold
rows, so it was not tried once the core was drawn.

## What stays open

The design note on the handover charge takes this further: it fits the charge model to a
bandwidth sweep, splits the offset by device group and records the attempts on the third
design point.


The handover is far above 0.6 ns, and the rectifier does not rectify below about 30 mV peak at
50 MHz, so the taps of codes 0 and 1 sit on the no-input floor. The offset of one conveyor grew from 1.46 to 2.72 mV sigma with the shorter mirror.
A conveyor that meets the design point needs either much more transconductance per unit of
gate charge (more first-stage current than the 2.5 mA budget leaves) or a handover that does
not move the X-stage gate, which the specified circuit, a source-only X stage per conveyor
with a shared sink, does not offer.
