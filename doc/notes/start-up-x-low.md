# Start-up: x falls to ground while the tree comes up

## What was seen

In the wake bench at tt (extracted core, 2026-12-25, with x and ready saved in a copy of the deck), x stays within a few millivolts of vref for about 240 ns after en rises, then falls to ground at about 460 ns and stays there for about 80 ns. It returns to vref + |vd| at about 570 ns, just as ready rises. Meanwhile avg, which is clamped to vref until ready, dips to about 110 mV below vref and then reads about 84 mV below it, and the tap dips about 110 mV below vref for a few tens of nanoseconds. The architecture expects the conveyors to settle with avg held at vref.

## Cause

The sink's mirror comes up with the tree, and for a while it draws more than the two X stages source, because their gates start at vdd (the power-down switches hold them there) and the first stages must first pull them down. x then falls until the X stages take over. Through the averager's 50 kohm, x at ground draws about 33 uA out of avg, and the clamp's few kilohms hold avg only to within about 84 mV of vref.

## Effect and fix

None of this reaches the flag, which is gated until ready rises, and ready comes after x has recovered. The flag is valid 552 ns after en at tt, 662 ns at ss_cold and 491 ns at ff_hot (CI run at 51a036b), against 1 us, and wakeup_no_input gives no false assert. The clamp was therefore left as it is. If a later change moves ready earlier, the sink's start must be delayed behind the first stages (its power-down switch released from ready rather than en), or the clamp made stronger, so that avg starts from vref.
