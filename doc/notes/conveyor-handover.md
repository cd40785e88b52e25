# Rectifier: slow handover between the conveyors

## What failed

At tt the mean of x - vref for 100 mV peak at 50 MHz was 0.40 of 2A/pi (rect bench), against the specification's 0.9 to 1.1. After each zero crossing x dipped up to 120 mV below |vd| and the error took about 5 ns to close, so the handover time read the bench's 5 ns ceiling.

## Cause

When a conveyor loses, both of its input pairs steer the same way, because pair 1 sees -|vd| and pair 2 sees vref - x, also -|vd|. With 60 uA top currents that imbalance (about 140 uA at 100 mV) cut off the gx-side cascode and let foldb charge up to the pair sources, and it had to slew back at every crossing.

Once the cascodes stay on, the limit is the gate of the new winner's X stage. It has to swing about 0.3 V (2.72 V to 2.40 V) across about 1 pF of gx, driven only by the pair imbalance of about 50 uA near the crossing, which takes about 3 ns. The swing is large because the keep-alive clamp fixes the loser's gate voltage and not its current. The clamp carries the loser's whole first-stage push (about 110 uA rather than its 40 uA design point), its Vsg rises with it, and the loser's X stage falls to about 12 uA instead of the intended 100 uA.

## Attempts

| Attempt | Change | 50 MHz mean ratio (tt) | Other figures (tt) |
|---|---|---|---|
| 1 | folded cascode, tops 60 uA a side | 0.400 | dc error 1.77 mV |
| 2 | tops 200 uA a side, 2 um mirror lengths, bottom mirror 4 x 24u/4u | 0.557 | dc error 2.82 mV, phase margin 32.0 deg, 2.35 mA, offset sigma of the mean 1.03 mV |
| 3 | attempt 2 with a stronger keep-alive replica (20u/9.1u) | 0.94 to 1.03 | dc error 14.9 mV at vd = 0, so rejected |

All figures are from the schematic at tt. Attempts 1 and 2 come from `signoff sim signoff/ocadet.toml` with the rect, dc, pm and idd benches and offset_rect over 20 samples. Attempt 3 and the other variants below come from hand-run decks of the loaded core (benches/core.inc) with a 50 MHz sine, which gave 0.4006 for attempt 1 against the bench's 0.400.

Attempt 2 is in the design. Attempt 3 shows that a loser held near a quarter of the sink would meet the mean, but a replica that sets the loser's gate cannot do it without making both conveyors conduct near zero input, which rounds the DC transfer. Tails of 100 uA reached 55 deg of phase margin but only 0.47 to 0.50 of the mean. A smaller Miller capacitor or a moved zero cost phase margin (17 to 38 deg).

## Next step

A keep-alive that holds the loser's current rather than its gate: a small replica of the X stage held against a fixed sink, which pulls gx down only when the X-stage current falls below about a quarter of the sink. The gate swing at handover then shrinks to the Vgs step between a quarter and three quarters of the sink current.
