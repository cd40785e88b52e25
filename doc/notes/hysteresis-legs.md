# Comparator: hysteresis legs sized for a linear transfer

## What failed

With the taps on their floor, the hyst bench at tt (schematic, run build/hyst8) gave an assert at 62.54 mV for code 4, just past the 62.5 mV edge of its 25% window, and 4.21 dB of hysteresis at code 5, past the 4 dB limit.

## Cause

The legs were sized so that Vh_n = 0.27 (2/pi) A_n at avg, which gives about 2.5 dB only if the mean at avg is proportional to the amplitude. The rectifier's mean is not: its gain at 50 MHz rises from 0.29 at 50 mV peak to 0.45 at 75 mV (run build/gain), so a given step at avg spans a larger ratio of amplitudes. At code 4 the floor binds as well, so the assert level is the floor plus the whole of Vh_4, and every millivolt of Vh moves the trip by about 2 mV of amplitude.

## Fix

Legs 4 to 6 were resized from the measured transfer: leg 4 from 0.3/3.89 um to 0.3/12 um, leg 5 from 0.3/1.58 um to 0.3/2.33 um, and leg 6 from 0.32/1.2 um to 0.45/1.2 um. The comparator alone now gives 3.43, 4.34, 5.54, 6.94, 7.73, 10.54, 18.50 and 27.14 mV for codes 0 to 7 (offset_cmp bench, tt, run build/legs2), and cells/ladder.py takes these figures for the taps. On the whole macro at tt (run build/hyst47), codes 4 to 7 assert at 60.49, 75.81, 111.48 and 161.89 mV with 3.28, 3.13, 3.34 and 3.07 dB of hysteresis.

# Codes 0 to 2 on the third conveyor's transfer

## What failed

Attempt 6's conveyor, run on a copy with the landed taps and legs, asserted code 0 at 23.9 mV
with 1.505 dB of hysteresis at tt (schematic), at the edge of the 1.5 dB limit.

## Cause

Below 20 mV the new transfer compresses: the mean falls from 0.84 of 2A/pi at 20 mV to about
0.69 at 10 mV (rect bench at tt on the extracted core, run build/x_transfer). Code 0 deasserts
near 16 mV, where the gain is already lower, so a step Vh at avg spans a larger ratio of
amplitudes than the legs were sized for, and the floor set by the base of the cross-coupled
pair (code 0 has no leg) decides code 0's hysteresis alone.

## Fix

The base and legs 1 and 2 were sized from the extracted transfer at each code's assert and
deassert amplitudes, for about 2.6 dB: the base units from 1.23 to 1.245 um (1.0375 of the
diode), leg 1 from 7.66 to 11.5 um long and leg 2 from 5.36 to 7.8 um. The comparator alone then
gives Vh of 4.18, 5.00, 5.94, 7.34, 8.11, 10.93, 18.87 and 27.49 mV for codes 0 to 7 (offset_cmp
bench, tt, schematic), and cells/ladder.py takes these figures for the taps. On the whole macro
with the extracted core, codes 0, 1 and 2 give 2.39, 2.82 and 2.80 dB at tt, and code 0 gives
2.51 and 2.36 dB at ss_cold and ff_hot (hyst bench, signoff run of 2026-12-25 in the working
tree, and the CI run named in the README's results).
