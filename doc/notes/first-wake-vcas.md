# First wake after power-up: the comparator's cascode bias floats in power-down

## What was seen

The powerup bench starts every node of the macro where an unpowered part rests, ramps vdd and vddl over 2 us with en low, and raises en 2 us later. On the landed comparator the flag rose once with no input at code 0, 407 ns after en at tt, 439 ns at ss_cold and 374 ns at ff_hot, and 463 and 505 ns at slow process at 3.6 V and -40 C and at 3.0 V and 85 C (extracted core, 2026-12-26). At code 4 it rose at the same moments, so the figure that looked like a valid time there was the same false assert. The wake bench passed, because it starts from the operating point of power-down and its no-input wake follows only 0.5 us of power-down from running.

## Cause

The comparator's cascode bias vcas is held by a 0.4 pF cmim and charged by one 2.5 uA mirror unit, and nothing defined it in power-down. After power-up it sat at 0.05 to 0.77 V when en rose, and at 0.55 to 1.23 V when ready released avg, against about 2.1 V running. The cascodes turned on after ready, and the step of the pair's tail coupled into both inputs. avg, which only the averager's 50 kohm holds once ready is high, rose 158 to 287 mV above the tap.

## Attempts

1. vcas parked at vdd by a PMOS switch on en. The flag stayed low at six of seven corners, but rose 2 ns after ready at fast process, 3.0 V and 85 C. From vdd, vcas must fall 1.2 V at wake, and XCK holds the tail near vdd less a threshold in power-down, so both falls pulled avg and tap 34 to 47 mV under vref while the tree started. The tap, which only the string holds, stood at 1.4 mV against 10.2 mV settled 6 ns after ready rose. On the wake bench at tt the tap stood at 7.2 mV at ready against 10.2 mV on the landed comparator.
2. vcas parked on the comparator's inp by a PMOS switch on en (device XPK). In power-down the averager clamps inp to vref, so vcas rests about 0.5 V under its running level and the tail stays near its own. At wake vcas rises, so the kick lifts the tap away from avg, which is still clamped. This is the design in the cells.

## Result

With attempt 2, the powerup bench gave no false assert at code 0 or code 4 at tt, ss_cold and ff_hot, at slow process at 3.6 V and -40 C and at 3.0 V and 85 C, and at fast process at 3.6 V and -40 C and at 3.0 V and 85 C (extracted core, 2026-12-26). The tap stood 12.1 to 23.0 mV above avg when ready rose. Over the next 200 ns the least it stood above avg was 3.7 to 13.1 mV at six of the seven corners, each more than at rest. At fast process, 3.6 V and -40 C it was 0.8 mV, and at rest avg settles level with the tap there, the rest level listed in signoff/pending as crossing-ff-cold-high. The valid time at code 4 was 445.9, 479.4 and 410.3 ns at tt, ss_cold and ff_hot. The wake bench gave 543.9, 643.9 and 414.2 ns with no false assert, against 543.8, 639.0 and 410.7 ns before. The CI run is recorded in the verification notes.

Every power-down now leaves vcas at vref within a few nanoseconds, whether it follows power-up, a long sleep or running. When en falls, the 0.4 pF dumps about 0.2 pC on avg, which lifts it for a moment while the clamp holds it and the flag is gated. en must be low while the supplies rise, as losctl holds it from reset. With en already high, nothing parks vcas, and this was not simulated.
