# Threshold string: taps for the low codes sit on a floor

## What failed

The plan sets each tap at G_n (2/pi) A_n - Vh_n/2 above vref, from the typical rectifier gain at the code's own amplitude. With the rectifier as it stands, the mean of x - vref at 50 MHz is only 0.217 to 0.293 of (2/pi) A for 20 to 50 mV peak (schematic, tt, run build/gain: `signoff sim signoff/ocadet.toml rect --corner tt --at apk=0.02,...,0.16 --at fin=50e6`). Taps from those gains would put the deassert level of codes 0 to 4 at 1.3 to 5.0 mV above vref.

## Cause

With no input, avg already sits 2.49 mV above vref (burst bench before the burst, tt, run by make burst), and the random offsets of the conveyor pair (sigma of the mean 1.03 mV over 20 samples, run build/sigma_rect) and of the comparator (0.588 mV at code 4, run build/sigma_cmp) add 3.56 mV at 3 sigma. With a deassert level below 6.05 mV, some parts would assert, or stay asserted, with no input at all.

## Fix

cells/ladder.py puts no tap below 6.05 mV + Vh_n/2, so the deassert level of every code clears the no-input output with its 3-sigma offsets. Codes 0 to 4 sit on that floor (7.76 to 9.91 mV, with the hysteresis of each code measured on the comparator alone); codes 5 to 7 keep their gain-set taps. A segment below one 1 um piece is made of parallel pieces, so every piece stays drawable and matched.

The price is sensitivity: codes 0 to 3 assert well above their programmed amplitudes, and code 4 near the top of its 25% window. Those rows stay in signoff/pending until the rectifier's low-amplitude gain at 50 MHz rises, which is the handover fault in the conveyor note. Once it does, GAIN is measured again and the floor no longer binds.

The first cut of the floor took the no-input output from the dc bench's offset at vd = 0 (2.64 mV, then 2.76 mV once the taps had moved). That figure is read on a ramp, shortly after the comparator's deassert flip near vd = -6 mV, and it moved by 0.12 mV when only the taps had changed, so it is not the level at rest. The level that the floor needs is avg at rest with no input, which the burst bench holds before the burst (2.49 mV at tt).

With mismatch, code 4 leaves its window. In a CI run of the first conveyor on 2026-12-25 (thresh bench, 20 fixed-seed samples a corner, schematic), 7 of the 60 samples assert above 62.5 mV and 8 give no assert before the ramp ends at 65 mV, 2 at tt and 6 at ff_hot. ss_cold stays inside at 49.9 to 62.0 mV. Without mismatch the code-4 assert is already 62.9 mV at ff_hot (hyst bench, same run), because the floor adds its whole step of Vh to a tap that the gain at ff_hot does not reach. The fix is the one above, more gain at low amplitude, after which code 4 leaves the floor and its tap takes back the margin. Until then threshold_code4 stays in signoff/pending.

## With the faster conveyor

The conveyor of the design note on the conveyor at speed raised the gain at 40 and 50 mV to 0.79 and 0.87 (extracted core, tt), so the taps of codes 3 to 7 now come from the transfer, and the floor rose to 10.09 mV because it now takes the larger of two conveyor offsets (2.79 mV sigma each) rather than their mean. Codes 0 and 1 still sit on it, since the rectifier does not rectify below about 30 mV peak at 50 MHz, and code 2 sits on it as well (gain 0.59 at 32 mV). The release margin at code 0, sampled 20 times at every corner, is at least 1.38 mV (signoff run of 2026-12-25).
