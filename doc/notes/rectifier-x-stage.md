# Rectifier: X stage size against first-stage headroom

## Design

Each conveyor has two PMOS pairs (100 um2 a device, W/L 100/1) whose drains land directly on the two sides of a stacked-diode NMOS mirror. The mirror output is the X-stage gate gx, so gx sits at vdd minus the X-stage Vsg. The y1 and y3 devices stay saturated only while gx is below their gate plus |Vth|, about 1.65 + 0.8 V at tt and 1.65 + 0.7 V at ff_hot.

## What failed

No X-stage size met both the DC accuracy and the loop speed.

| X stage (4 instances) | gx of the holding conveyor, tt | Loop gain at vd = +100 mV | Unity gain, phase margin | DC max error |
|---|---|---|---|---|
| 40u/1u | 2.16 V | not run | not run | 14.8 mV |
| 20u/1u | 1.93 V | 56.7 dB | 83 MHz, 60.3 deg (Cc 0.6 pF) | 1.9 mV |
| 20u/0.75u | about 2.1 V | 54.5 dB | 128 MHz, 49.9 deg (Cc 0.39 pF) | 6.3 mV |
| 30u/0.5u | above 2.2 V | 25.9 dB | 125 MHz, 65.3 deg (Cc 0.39 pF) | 45.9 mV |

The cut that was kept (20u/1u) runs the X stage in strong inversion (gm near 1.7 mS at 0.63 mA), so the pole at x lies near 250 MHz and the loop closes at only 83 MHz. At 50 MHz the two conveyors then track their targets poorly, and x settles near a weighted average of the two instead of the larger one. The mean at 100 mV peak, 50 MHz is 0.39 of 2A/pi at tt. The handover cannot be read from that waveform, because the error never returns within 2 mV.

At ff_hot (3.6 V) the same stage has a smaller Vsg, gx rises above 2.6 V and the y1 and y3 devices fall into triode. The loop gain drops to 2.9 dB and the conveyor no longer works.

## Cause

With a PMOS input at 1.65 V common mode and the X-stage gate driven straight from the mirror output, the X stage must drop at least vdd minus about 2.35 V across its gate. That is 1.25 V at 3.6 V, which forces strong inversion, a low gm at x and a large gate swing at handover. The handover swing (about 0.3 V from keep-alive to full current) is far from the 40 mV that the crossover budget assumed.

## Fix

The first stage needs an output level that follows the X-stage Vsg instead of the input common mode. Two candidates are a folded cascode (pair drains into NMOS cascode sources, PMOS mirror on top, so gx sits one PMOS Vsg below vdd) or a PMOS level shift between the mirror output and gx. Either one lets the X stage run near moderate inversion, which raises the x pole and shrinks the handover swing. The pin list of ddcc does not need to change.

The folded cascode was taken. The pair drains now fold into NMOS cascode sources below 1 V, and gx hangs from a PMOS mirror one X-stage Vsg below vdd, so the X stage runs at 4 x 50u/0.5u.
