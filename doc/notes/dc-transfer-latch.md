# DC transfer: a sweep cannot cross the comparator's latch

## What failed

The first dc bench was a `.dc` sweep of vd over plus and minus 200 mV on the whole macro. It failed to converge near the point where the averaged level passed the tap, although the rectifier itself was far from any limit.

## Cause

The comparator is bistable inside its hysteresis. A DC sweep has to find an operating point on a branch that folds back, and the Newton steps jump between the two stable states without converging.

## Fix

The dc bench is a slow transient ramp (vd held at -200 mV for 1 us, then 50 mV/us to +200 mV), so the latch flips in time as it would on silicon. The transfer is read from x against vd after the hold.
