# Rectifier core: the rest level at cold and high supply

## What failed

`make crossings` on the third conveyor (2026-12-26, extracted core) gave, at fast process,
3.6 V and -40 C with low R and C, a DC error of 10.14 mV at vd = 0 against the 4 mV of
dc_transfer, a mean of 1.109 at 100 mV and 50 MHz against at most 1.1, and no fall of the flag
at code 0 after a burst. The schematic gives 13.7 mV at the same crossing.

## Cause

At vd = 0 both conveyors hold x, and x sits above vref by the rest level. The dc bench on the
schematic at vd = 0 gives 2.4 mV at tt, 27 C, 3.3 V; 4.2 mV at 3.6 V; 8.8 mV at -40 C and
3.3 V; 13.8 mV at ff, -40 C, 3.6 V. In the same operating points each keep-alive clamp XMKC
still carries 3.0, 4.1, 9.3 and 13.3 uA, about 1 mV of rest level a microampere, while the
limiter XMKL carries 4.5 to 5.4 uA: the limiter holds gk at the level of its replica stack
(XMKA, XMKE, XMKG on 2 uA), and when it is cold or the supply is high that level sits close
enough to the clamp's turn-on that the clamp stays partly on. Both clamps then pull their X
stages on with the two conveyors sharing x, and the conveyors' loops hold x that much higher.

## Fix

Not made yet. The limiter's level must keep the clamp off at rest with margin at every
crossing, for example by a replica of the clamp at a lower current density in the stack, while
the gk swing that the limiter saves at 20 mV is kept; the 20 mV mean at the slow-hot crossing
(0.546) must be run with any change. The crossing rows stand in signoff/pending.
