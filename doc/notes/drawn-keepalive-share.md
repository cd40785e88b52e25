# Rectifier core: the drawn sink and keep-alive copies

## What failed

The first drawing of the third conveyor passed DRC and LVS, but on the extracted core the mean at
20 mV, 50 MHz fell to 0.723 at ss_cold and 0.800 at ff_hot, against 0.832 and 0.878 on the
schematic (rect bench, `signoff sim signoff/rectifier.toml rect --at apk=0.02`, 2026-12-25), and
the macro drew 2.530 mA at tt against the 2.5 mA limit (idd bench, run build/x_idd).

## Cause

The drawing splits devices that the schematic gives as one wide finger. The sink mirror units
(48 um) became five fingers of 9.6 um and the keep-alive copies XMKN and XMKS fingers of 3.6 and
7.25 um, while the diode that sets the sink is a single 5 um finger. In the kit's model the narrow
fingers carry more current a micron, so the extracted sink gave 642 uA instead of 603 uA, and the
keep-alive reference, a copy of that sink, fell to a share of 0.429, 0.422 and 0.435 at tt,
ss_cold and ff_hot (share bench, run build/x_share) instead of 0.440, 0.433 and 0.445.

Removing every extracted wiring capacitor from the ss_cold deck moved the 20 mV mean by less
than 0.01, so the loss did not come from the wiring. It came from the share: the mean at
20 mV moves about ten times as far as the share does (0.832 to 0.914 at ss_cold on the
schematic for a share 0.009 higher), because the handover is finished by the replica's deficit
against the reference.

## Fix

The sink units were cut to 45 um, which gives 603 uA drawn, and the reference was sized on
the extracted core: XMKS 27.8 um and XMKN 7.4 um. The share is now 0.44 at tt (share bench,
extracted), the mean at 20 mV is 0.844, 0.838 and 0.932 at tt, ss_cold and ff_hot and the mean
at 100 mV 1.029, 1.013 and 1.061 (rect bench, runs build/x_transfer and build/x_rect2, extracted
core), and the macro draws 2.484 mA. A reference of XMKS 28.1 um (share 0.443) gave 0.886 and
0.878 at 20 mV but 1.074 at 100 mV at ff_hot, above the 1.07 that keeps the locked row's margin,
so the share was lowered by that step.

The same sensitivity makes the share's mismatch the largest random term in the rectifier's
gain at small amplitudes: its sigma over 20 samples is 0.007 to 0.009 for one conveyor (share
bench at tt, run build/x_share20). Drawing the copies with the fingers of the devices they copy
would remove the systematic part, and a longer replica the random part; neither is done yet.
