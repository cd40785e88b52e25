# Rectifier: junction areas in the wrong unit

## What failed

The first transient of the rectifier stopped with "Timestep too small" at the initial timepoint, although the operating point and the DC sweep converged.

## Cause

The junction areas were written as `as=10u`, which ngspice reads as 10e-6 m2 (10 mm2), not 10 um2. Every drain and source then carried nanofarads of junction capacitance.

## Fix

Areas are given in square metres with the `p` suffix (`as=10p` is 10 um2), perimeters stay in `u`. The averager, comparator and string switches had the same fault and were given `p` areas as well.
