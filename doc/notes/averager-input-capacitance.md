# Averager: the comparator's input loads its capacitor

## What failed

Counting the load at avg showed that the averager's time constant would be several times the plan's 70 ns once the comparator was attached.

## Cause

The comparator's input pair (four 40u/3u devices a side) adds about 1.1 pF of gate capacitance at avg. That is close to the whole capacitance that the plan gives the averager, so a capacitor sized for 70 ns on its own would give a far slower pole.

## Fix

The averager capacitor was cut to 0.3 pF (14.1u by 14.1u cap_cmim), so the total at avg, counting the comparator's gates, is about 1.4 pF and the time constant stays near 70 ns with 50 kohm of rppd.
