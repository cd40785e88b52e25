# Comparator: hysteresis legs sized for a linear transfer

## What failed

With the taps on their floor, the hyst bench at tt (schematic, run build/hyst8) gave an assert at 62.54 mV for code 4, just past the 62.5 mV edge of its 25% window, and 4.21 dB of hysteresis at code 5, past the 4 dB limit.

## Cause

The legs were sized so that Vh_n = 0.27 (2/pi) A_n at avg, which gives about 2.5 dB only if the mean at avg is proportional to the amplitude. The rectifier's mean is not: its gain at 50 MHz rises from 0.29 at 50 mV peak to 0.45 at 75 mV (run build/gain), so a given step at avg spans a larger ratio of amplitudes. At code 4 the floor binds as well, so the assert level is the floor plus the whole of Vh_4, and every millivolt of Vh moves the trip by about 2 mV of amplitude.

## Fix

Legs 4 to 6 were resized from the measured transfer: leg 4 from 0.3/3.89 um to 0.3/12 um, leg 5 from 0.3/1.58 um to 0.3/2.33 um, and leg 6 from 0.32/1.2 um to 0.45/1.2 um. The comparator alone now gives 3.43, 4.34, 5.54, 6.94, 7.73, 10.54, 18.50 and 27.14 mV for codes 0 to 7 (offset_cmp bench, tt, run build/legs2), and cells/ladder.py takes these figures for the taps. On the whole macro at tt (run build/hyst47), codes 4 to 7 assert at 60.49, 75.81, 111.48 and 161.89 mV with 3.28, 3.13, 3.34 and 3.07 dB of hysteresis.
