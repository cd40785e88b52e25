# Comparator: slow decisions and kicks on the tap

## What failed

In the whole-macro burst bench the comparator took about 250 ns to decide, and each flip kicked the tap by 2 to 3 mV. On the offset_cmp bench (10 mV/us ramp at code 4, tt) the hysteresis was 12.76 mV against the planned 8.6 mV.

## Cause

Near the trip point the off-side load node (na or nb) sits about 0.6 V above the point where its loads start to conduct, and only the small input imbalance pulls it across that range. The node carried about 0.3 pF of long leg gates, large load gates and the input pair's drains. The input drains also moved with na and nb, which coupled back into avg and tap through the pair's gate-drain capacitance and widened the measured hysteresis.

## Fix

The input pair is cascoded, and the cascode gate follows the input common mode and is held by a 0.4 pF capacitor, so the drains no longer load na and nb or kick the inputs. The load units shrank to 1.2u/1.2u and the code legs are minimum width, which cut the node capacitance about threefold. The tail rose from 40 to 70 uA and the pair went to L = 1.5 um at the same area. The leg ratios were then set against offset_cmp at every code (3.43 to 27.56 mV at tt, schematic). A 3 mV step past the trip point now flips the output in 39 to 51 ns from a 1 kohm source, with kicks under 0.5 mV (scratch step deck, schematic, tt).

Note that at low codes much of the offset_cmp figure is decision lag on its 10 mV/us ramp rather than static hysteresis (a DC sweep gives 1.2 mV at code 0 and 6.4 mV at code 4), so the flag's hysteresis in dB depends on the ramp rate at avg and must be read from the hyst bench.
