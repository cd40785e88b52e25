# Bench reference current: singular operating point

## What failed

Every deck that used the iref fixture stopped at the operating point with a singular matrix, before the first timestep.

## Cause

The fixture's servo amplifier was a pure transconductance into a capacitor. At DC the capacitor is open, so the amplifier output had no conductance to any other node and its voltage was undefined.

## Fix

A 1 Gohm resistor across the capacitor gives the amplifier a finite DC gain of 1000. The error that this leaves on the 10 uA reference is about 0.1% and the loop's unity gain stays near 200 kHz.
