Ocadet datasheet
================

Ocadet is a loss-of-signal detect macro for the receive path of a PON
subscriber chip. It is built in IHP SG13G2 on the sg13_hv MOS devices and
runs from 3.0 to 3.6 V over -40 to 85 C. The macro raises ``flag`` when the
peak differential amplitude at ``inp``/``inn`` rises through a level set by
a 3-bit code (20 to 160 mV peak), and lowers it again about 2 dB below
that level for a steady input. It turns off hard in power-down and gives a valid flag within
1 us of ``en``.

Two differential difference current conveyors (DDCC, Vx = Vy1 - Vy2 + Vy3)
rectify the input. Their X terminals are joined, each conveyor gets the
input the other way round, and both share one current sink, so the X node
follows vref + \|vd\| with no diode cut-in. An RC averager turns x into its
mean (avg), an rppd string with a tap tree gives the code's level (tap), and
a comparator with code-selected hysteresis legs compares the two. The 1.2 V
pins pass through level shifters, and a wake timer holds the averager and
the flag until the macro has settled.

::

   inp ──┬──► Y1  DDCC A  X ─┐
   inn ──│─┬─► Y2            │
   vref ─│─│─┬──► Y3         ├── x ── averager ── avg ──► (+) comparator ──► level ──► flag
         │ │ │               │      (rppd, cmim)          (-)  hysteresis     down
         │ └─│──► Y1  DDCC B X ─┤                            ▲   legs by code
         └───│──► Y2            │                            │
             └──► Y3         shared sink     vref ── rppd string ── tap tree (code)
   iref ──► bias tree (cascoded mirrors, power-down switches) ──► every block
   en, code[2:0] (1.2 V) ──► level up ──► power-down, tap select, hysteresis legs, wake timer ──► ready

The rectifier core (both conveyors and the sink) is drawn, and every analog
figure below is simulated with that core from its extracted layout.
Every other block is simulated as its schematic, with estimated wire loads
on the top-level routes.

.. figure:: rectifier_layout.png

   The drawn rectifier core of the third conveyor, 301.9 by 231.9 um
   (conveyor A left, the degeneration arrays and the shared sink in the
   middle, conveyor B mirrored right). Drawn by ``make layout-picture`` from
   the GDS of ``make layout``.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 16 54

   * - Pin
     - Direction
     - Domain
     - Function
   * - vdd
     - supply
     - 3.0 to 3.6 V
     - analog supply
   * - vddl
     - supply
     - 1.08 to 1.32 V
     - logic interface supply
   * - vss
     - ground
     -
     - common ground and substrate
   * - inp, inn
     - input
     - analog
     - differential input at 1.65 V common mode
   * - vref
     - input
     - analog
     - 1.65 V reference, Y3 of both conveyors and the foot of the string,
       which sinks about 5 uA into it
   * - iref
     - input
     - analog
     - 10 uA reference current sunk by the macro (see Reference current)
   * - en
     - input
     - vddl
     - high to run, low for power-down
   * - code0, code1, code2
     - input
     - vddl
     - threshold code (code2 is the most significant bit)
   * - flag
     - output
     - vddl
     - signal detect, high while the input is above the threshold, low in
       power-down and until the wake timer has run

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 34 24 42

   * - Condition
     - Range
     - Note
   * - vdd
     - 3.0 to 3.6 V
     - 3.3 V typical
   * - vddl
     - 1.08 to 1.32 V
     - 1.2 V typical
   * - Temperature
     - -40 to 85 C
     -
   * - Input common mode (inp, inn)
     - 1.65 V
     - the same as vref
   * - Input source impedance
     - 50 ohm a side
     - the benches drive the input through 50 ohm a side with real edges
   * - Input amplitude
     - up to 200 mV peak differential
     - the DC transfer is specified over plus and minus 200 mV
   * - Input frequency
     - 50 MHz
     - every timing and threshold row is taken at 50 MHz
   * - vref
     - 1.65 V
     - must sink the string's 5 uA
   * - iref
     - 10 uA, sunk
     - a bandgap voltage over an rppd resistor on the same die
   * - Logic inputs
     - 0 to vddl
     - the benches drive them from 1.2 V logic behind 1 kohm
   * - flag load
     - one standard-cell input
     - 5 fF in the benches

The figures below are given at three corners of these ranges. tt is typical
process at 3.3 V and 27 C (vddl 1.2 V). ss_cold is slow process at 3.0 V and
-40 C with high resistance and capacitance (vddl 1.08 V). ff_hot is fast
process at 3.6 V and 85 C with low resistance and capacitance (vddl 1.32 V).
Five further crossings of the ranges were run once outside CI, and their
figures are in the verification notes (Crossings).

Reference current
-----------------

The threshold is the string current times the string's resistance above
vref, and the string current is mirrored from iref. The macro therefore
needs iref to be a bandgap voltage over an rppd resistor on the same die,
so that the threshold depends on a ratio of rppd resistors and tracks the
string's sheet resistance. Every testbench models exactly that: iref is
1.2 V over a kit rppd of 120 kohm at the same corner, copied out by a bench
PMOS mirror with its own supply, which is not counted in the macro's
current.

With a fixed iref the tap levels would follow the rppd sheet resistance
directly, so the rppd sheet spread of plus and minus 10% would move the
threshold by the same amount. At code 4 that is about 5 mV of the 12.5 mV
that the window allows on either side, while the threshold error budget
already spends 24.4 of its 25%. This sensitivity follows from the string's
law and was not simulated.

Threshold codes
---------------

The code selects the assert amplitude below. Each code's window is 25% of
its nominal amplitude on either side. The assert amplitudes and hysteresis
at tt are from the hyst bench in the CI run at 8d6329c (extracted core, no
mismatch), which ramps a 50 MHz input up through the assert and back down
through the deassert; every code asserts inside its window with 2.7 to
3.3 dB of hysteresis on that ramp. For a steady input the hysteresis is
lower, 1.8 to 2.6 dB at codes 0, 4 and 7 over the corners (steady bench,
verification notes). The model's column gives its assert at tt, ss_cold
and ff_hot with no mismatch (model bench, same run); it reads the high
codes 6 to 10% low, because its single fall rate is too slow above 100 mV
(Model). The last column is the assert that a part is expected to show
over the corners at 3 sigma of mismatch: the hyst bench's figure at tt,
moved by the model's shift from tt to each corner, widened by three times
2.07 mV, the largest sigma of the 20 fixed-seed samples at code 0 and at
code 4 (thresh bench, same run), which in millivolts of input is the same
at both codes. For codes 0 and 4 it also gives the range of those samples
over the three corners. By this estimate codes 0 to 2 reach outside their
windows at 3 sigma, and seven samples of code 0 do.

.. list-table::
   :header-rows: 1
   :widths: 7 10 14 11 11 22 25

   * - Code
     - Nominal, mV peak
     - Window, mV peak
     - Assert at tt, mV peak
     - Hysteresis at tt, dB
     - Model's assert, tt, ss_cold, ff_hot, mV
     - Expected assert, corners and 3 sigma of mismatch, mV
   * - 0
     - 20
     - 15 to 25
     - 23.1
     - 2.78
     - 22.1, 21.9, 20.5
     - 15.3 to 29.4; sampled 17.5 to 26.7 (20 samples a corner)
   * - 1
     - 25
     - 18.75 to 31.25
     - 24.7
     - 3.34
     - 23.7, 23.5, 22.1
     - 16.9 to 30.9
   * - 2
     - 32
     - 24 to 40
     - 31.7
     - 3.21
     - 31.1, 30.9, 29.4
     - 23.9 to 37.9
   * - 3
     - 40
     - 30 to 50
     - 39.8
     - 3.27
     - 39.6, 39.5, 37.9
     - 31.9 to 46.0
   * - 4
     - 50
     - 37.5 to 62.5
     - 50.1
     - 2.97
     - 50.2, 50.1, 48.5
     - 42.2 to 56.3; sampled 43.7 to 54.1 (20 samples a corner)
   * - 5
     - 75
     - 56.25 to 93.75
     - 75.5
     - 2.68
     - 74.6, 74.9, 72.8
     - 67.5 to 82.1
   * - 6
     - 110
     - 82.5 to 137.5
     - 110.8
     - 3.05
     - 105.3, 105.9, 102.9
     - 102.2 to 117.7
   * - 7
     - 160
     - 120 to 200
     - 162.0
     - 3.03
     - 146.3, 147.4, 142.7
     - 152.1 to 169.2

The specification binds the threshold with mismatch at code 4 only; code 0,
where the same random spread is the largest share of the nominal, is printed
as a project row (threshold_code0). Seven of its 60 samples read above
25 mV at tt and ss_cold, up to 26.7 mV, so the row is missed and stands in
signoff/pending. Code 0's tap sits on the no-input floor, so the wider
comparator base that gives it its steady hysteresis raised its assert by
about 1.3 mV. The deassert level of every code is kept above
the no-input floor, which is avg at rest with no input plus the 3-sigma level
of the conveyor and comparator offsets (8.12 mV above vref at tt, from
cells/ladder.py on the release bench's rest level and ``make sigma`` on the
extracted core), so that the flag falls with no input: release_margin_code0
is at least 2.07 mV in every sample (CI run at 8d6329c).

Changing the code
-----------------

The code may change only while ``en`` is low, or through the losctl control
block, which holds ``en`` low for 32 cycles (206 ns) around every code
change. A code changed while the macro runs can pass the tap tree through
another code for a moment, because the level shifters of the three bits have
different delays, and leave the comparator latched on the wrong side. After
a code change the macro re-acquires through its wake path, so the flag is
valid again within the wake-up time below.

Power-down and wake-up
----------------------

With ``en`` low every current path is open, avg is clamped to vref and the
flag is held low. The conveyors' X-stage gates and the keep-alive clamps are
switched to vdd and the sink's gates to vss, so no stage keeps its running
charge. The comparator's cascode bias is tied to its clamped input, so it
starts every wake from vref, whether the power-down followed power-up, a
long sleep or running. ``en`` must be low while the supplies rise, as losctl
holds it from reset. When ``en`` rises, the bias tree starts and the conveyors settle
while avg is still clamped. The wake timer charges a cap_cmim from the tree
and raises ``ready``, which releases avg and ungates the flag. With 100 mV at
code 4 the flag then rises once avg crosses the tap. With no input avg stays
near vref plus the larger conveyor offset, under the lowest tap.

.. figure:: wakeup.png

   The wake bench at tt (the wake run and plot of ``make datasheet-plots``,
   2026-12-27, run build/sheet_wake, extracted core): en rises with 100 mV peak at 50 MHz
   and code 4, falls, and rises again at code 0 with no input.

The run that drew this plot (``signoff sim signoff/ocadet.toml wake
--corner tt --out build/sheet_wake``, 2026-12-27, extracted core) gives a
valid flag 545.1 ns after ``en`` and no false assert, as the CI run does.
In its waveforms ``ready`` rises 364 ns after the first rise of ``en`` and
363 ns after the second (each edge taken at its half swing). While the tree
starts, the tap dips 37 mV below vref for a moment, and x has not yet come
back when ``ready`` releases avg: avg falls to 220 mV below vref 15 ns after
``ready`` rises and climbs back through vref 103 ns after ``ready``, and the
flag rises 181 ns after ``ready``. With no input after the second rise avg
stays within 1.1 mV below vref and settles at its level at rest, 1.76 mV
above vref, and the flag stays low (figures read from the waveforms of that
run by a short script). On the third conveyor x returns more slowly after
enable than on the landed one, whose avg had recovered before ``ready``
rose; the limiter's level kg, which nothing holds in power-down (finding 36
of the design review), is the likely cause and was not traced.

The powerup bench covers the first wake after the supplies rise. Every node
of the macro starts where an unpowered part rests, vdd and vddl ramp from
0 V over 2 us with ``en`` low, and ``en`` rises 2 us after the ramp, with no
input at code 0 or with 100 mV at code 4 from 0.2 us before ``en``. The
rows wakeup_no_input_powerup and wakeup_valid_powerup below give its
figures.

Electrical characteristics
--------------------------

Every row of the specification is listed below with its limit and its
figure at each corner where it runs, and the project's own rows beside
them. Unless a row says otherwise, the figures come from the CI run at
8d6329c of 2026-12-27 (``signoff run`` of both configurations on a clean
clone). "Extracted" means the rectifier core from its extracted layout with
every other block as its schematic. Every bench drives the whole macro,
except dc, pm and share, which drive the loaded core (bias tree, rectifier
core and averager), and tap, which drives the bias tree and string. The
threshold, release and share-sum rows are the worst of 20 fixed-seed
mismatch samples at each corner, and every other row runs without mismatch.
Stretch rows and design aims are printed by the sign-off and gate nothing.

Rectifier
~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 26 12 10 10 10 18 14

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
     - Status
   * - rectifier_50m: mean of x - vref over 2A/pi, 100 mV peak at 50 MHz
     - 0.9 to 1.1
     - 1.046
     - 1.025
     - 1.083
     - extracted
     - met
   * - core_rectifier_50m: the same, in the core's own configuration
     - 0.9 to 1.1
     - 1.046
     - 1.025
     - 1.083
     - extracted
     - met
   * - rectifier_20mv: as rectifier_50m at 20 mV peak
     - at least 0.8
     - 0.841
     - 0.831
     - 0.937
     - extracted
     - met
   * - rectifier_peak_100mv: highest x - vref over the input's peak,
       100 mV peak at 50 MHz
     - at most 1.15
     - 1.035
     - 0.996
     - 1.084
     - extracted
     - met
   * - dc_transfer: worst error of x - vref from \|vd\|, vd from -200 to
       +200 mV
     - at most 4 mV
     - 1.76 mV
     - not run
     - not run
     - extracted
     - met
   * - rest_level (project): x - vref at vd = 0 with no input at 3.0 and
       3.6 V, -40 C, then at 3.0 and 3.6 V, 85 C (dc bench)
     - at most 4 mV
     - not run
     - 2.84, 7.94, -0.51, 1.34 mV
     - 4.71, 10.21, 0.35, 2.32 mV
     - extracted
     - not met
   * - rectifier_100m (stretch): as rectifier_50m at 100 MHz
     - 0.9 to 1.1
     - 1.025
     - 1.003
     - 1.070
     - extracted
     - met
   * - rectifier_high_amplitudes (project, stretch): as rectifier_50m at
       160 and 200 mV peak
     - 0.9 to 1.1
     - 1.071, 1.049
     - 1.039, 1.020
     - 1.101, 1.096
     - extracted
     - missed at ff_hot
   * - keepalive_share (project, stretch): the smaller of the two
       keep-alive shares of the sink, each while its conveyor loses at
       100 mV
     - 0.4 to 0.47
     - 0.439
     - 0.432
     - 0.445
     - extracted
     - met
   * - shares_sum (project): the two shares summed, 20 mismatch samples
     - at most 0.95
     - 0.897
     - 0.885
     - 0.907
     - extracted
     - met
   * - handover_time (stretch): time for x to follow \|vd\| again after a
       zero crossing, 100 mV peak at 50 MHz
     - at most 0.6 ns
     - 4.94 ns
     - 4.76 ns
     - 4.89 ns
     - extracted
     - not met
   * - rectifier_gain_50mv (aim): as rectifier_50m at 50 mV peak
     - at least 0.8
     - 0.993
     - not run
     - not run
     - extracted
     - met

The run that drew the plot below (``make datasheet-plots`` of 2026-12-27,
run build/sheet_dc, extracted core) gives 1.76 mV, as the CI run does. That
is the rest level at vd = 0, where both conveyors share x and x sits that far
above vref; from 10 to 200 mV either way the error stays between -0.26 and
-0.41 mV. The dc bench at the other corners, run once on 2026-12-25, put
that signal offset at -0.90 mV at ss_cold and +0.22 mV at ff_hot.

.. figure:: dc_transfer.png

   DC transfer of the loaded rectifier core at tt, x - vref against vd
   with the ideal \|vd\| and the error on the right-hand axis (dc bench,
   ``make datasheet-plots``, extracted core with schematic bias and
   averager).

Detection
~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 26 12 10 10 10 18 14

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
     - Status
   * - threshold_code4: assert amplitude at code 4, 50 MHz, no trim, 20
       mismatch samples
     - 37.5 to 62.5 mV
     - 46.1 to 53.0 mV
     - 47.2 to 54.1 mV
     - 43.7 to 50.6 mV
     - extracted
     - met
   * - threshold_code0 (project, stretch): the same at code 0
     - 15 to 25 mV
     - 19.3 to 25.8 mV
     - 19.2 to 26.7 mV
     - 17.5 to 23.9 mV
     - extracted
     - missed by seven samples of 60 at tt and ss_cold
   * - hysteresis at code 0
     - 1.5 to 4 dB
     - 2.78 dB
     - 2.91 dB
     - 2.77 dB
     - extracted
     - met
   * - hysteresis at code 4
     - 1.5 to 4 dB
     - 2.97 dB
     - 2.84 dB
     - 3.06 dB
     - extracted
     - met
   * - hysteresis at code 7
     - 1.5 to 4 dB
     - 3.03 dB
     - 3.02 dB
     - 3.15 dB
     - extracted
     - met
   * - assert_code0_cold_high and hysteresis_code0_cold_high (project):
       code 0 at 3.6 V and -40 C (hyst bench)
     - 15 to 25 mV; 1.5 to 4 dB
     - not run
     - 16.63 mV; 8.14 dB
     - no figure; no deassert
     - extracted
     - not met
   * - assert_code0_hot_low (project): code 0 at slow process, 3.0 V and
       85 C (hyst bench)
     - 15 to 25 mV
     - not run
     - 29.26 mV
     - not run
     - extracted
     - not met
   * - assert_code0 to assert_code7 and hysteresis_other_codes
     - as in the code table
     - as in the code table
     - not run
     - not run
     - extracted
     - met
   * - release_margin_code0: falling trip at code 0 less avg at rest with
       no input, 20 mismatch samples
     - at least 0 mV
     - 2.61 mV
     - 2.07 mV
     - 2.22 mV
     - extracted
     - met
   * - tap_code4: tap at code 4 against the height that cells/ladder.py
       designs (26.52 mV)
     - within 5%
     - 0.02%
     - -0.09%
     - 0.19%
     - schematic (bias tree and string)
     - met

Timing
~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 26 12 10 10 10 18 14

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
     - Status
   * - burst_assert: flag rise after the start of a 100 mV peak burst at
       50 MHz, code 4
     - at most 250 ns
     - 69.9 ns
     - 75.5 ns
     - 62.3 ns
     - extracted
     - met
   * - burst_deassert: flag fall after the end of that burst, code 4
     - at most 500 ns
     - 109.9 ns
     - 121.8 ns
     - 105.0 ns
     - extracted
     - met
   * - burst_deassert_code0: the same at code 0
     - at most 500 ns
     - 179.4 ns
     - 211.5 ns
     - 169.9 ns
     - extracted
     - met
   * - wakeup_valid: en to a valid flag, 100 mV peak at 50 MHz, code 4
     - at most 1000 ns
     - 545.1 ns
     - 643.4 ns
     - 410.8 ns
     - extracted
     - met
   * - wakeup_no_input: flag rises within 3 us of en with no input, code 0
     - 0
     - 0
     - 0
     - 0
     - extracted
     - met
   * - wakeup_valid_powerup (project): the first en after the supplies rise
       from 0 V to a valid flag, 100 mV peak at 50 MHz, code 4
     - at most 1000 ns
     - 443.2 ns
     - 475.9 ns
     - 407.0 ns
     - extracted
     - met
   * - wakeup_no_input_powerup (project): flag rises from the supply ramp
       to 3 us after the first en, no input, code 0
     - 0
     - 0
     - 0
     - 0
     - extracted
     - met

.. figure:: burst.png

   A burst of 100 mV peak at 50 MHz at code 4 and tt, with avg and tap
   (burst bench, ``make burst`` of 2026-12-27, extracted core: assert
   70.1 ns and deassert 109.7 ns after the burst's edges, as in the CI run).

Supply current
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 26 12 10 10 10 18 14

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
     - Status
   * - idd_active: vdd and vddl, 100 mV peak at 50 MHz
     - at most 2.5 mA
     - 2.404 mA
     - not run
     - not run
     - extracted
     - met
   * - idd_powerdown: vdd and vddl, power-down entered from the running
       state with the input present
     - at most 2000 nA
     - not run
     - not run
     - 138 nA
     - extracted
     - met

The active current is judged with the bench's iref at 10.00 uA, as above,
and scales with iref. In a copy of the idd bench's deck with a zero-volt
source in each block's supply (tt, extracted core, before the conveyors'
tails and fold tops went from 200 to 187.5 uA), the bias tree took 55 uA and
the comparator 96 uA of 2.502 mA, and the rectifier core the rest (design
note on the active current).

Stability
~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 26 12 10 10 10 18 14

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
     - Status
   * - pm_conveyor: loaded Y-to-X phase margin of the conveyor holding x,
       vd of plus and minus 100 mV, by Middlebrook's voltage and current
       injection at the sense pins
     - at least 55 deg
     - 70.8 deg
     - 75.5 deg
     - 64.4 deg
     - extracted
     - met
   * - pm_conveyor_small: the same at plus and minus 20 mV
     - at least 55 deg
     - 67.1 deg
     - 74.8 deg
     - 60.3 deg
     - extracted
     - met
   * - pm_conveyor_rest (project): the same at vd = 0, broken where x
       feeds both sense pins, as both conveyors hold x
     - at least 55 deg
     - 83.6 deg
     - 79.2 deg
     - 82.4 deg
     - extracted
     - met

Each figure is the worst of the pm bench's breaks: where x feeds both sense
pins, and away from vd = 0 also at the holding conveyor's sense pin alone
(verification notes, the loop through x at rest).

Drawn core
~~~~~~~~~~

The drawn core has no DRC error and matches its schematic in LVS in the CI
run at 8d6329c. Two of the kit's rules are also measured on the GDS by the
project's own script, ``make rules``, which the same run includes.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Row
     - Limit
     - Figure (layout)
     - Status
   * - lu_b: farthest N+ point outside a well from a substrate tie
     - at most 20 um
     - 17.05 um
     - met by ``make rules``, open as a sign-off row
   * - wide_metal_spacing: smallest gap beside a wide line less its
       required spacing
     - at least 0 um
     - 0.06 um
     - met by ``make rules``, open as a sign-off row

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Drawn block
     - Size
     - Area
   * - rectifier core (both conveyors, the degeneration arrays, the sink)
     - 301.9 by 231.9 um
     - 70,015 um2 (rectifier.area_um2 of the core's configuration)

The comparator, the ladder, the averager, the bias tree, the wake timer
and the level shifters are not drawn yet.

Control logic
~~~~~~~~~~~~~

The losctl rows have no analog corner. The logic rows come from losctl's
RTL in Icarus (``signoff sim`` of the rtl bench, 2026-12-25), and the flow
rows from its routed layout at the flow's own slow and fast Liberty corners
with OpenRCX parasitics (``make flow``, 2026-12-25).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Row
     - Limit
     - Figure
     - Status
   * - logic_bench: checks failed in the self-checking testbench
     - 0
     - 0
     - met
   * - logic_reset: outputs unknown after reset
     - 0
     - 0
     - met
   * - flow_slack_slow: worst setup or hold slack, slow corner, 5% derate
     - at least 0 ns
     - 0.321 ns
     - met
   * - flow_slack_fast: the same at the fast corner
     - at least 0 ns
     - 0.137 ns
     - met
   * - flow_violations: routing, DRC and antenna violations
     - 0
     - 0
     - met

Model
~~~~~

The rows below come from the Python model of the macro (its own page gives
the equations and the block runs that feed it). The model bench builds the
model at each corner from short block runs on the extracted core and the
schematic blocks, and runs the transistor mean at 100 mV and 50 MHz beside
it (CI run at 8d6329c). The noise figures come from ``.noise`` at a static
operating point and the false-detect odds carry that noise with the
measured offset sigmas, so both are estimates.

.. list-table::
   :header-rows: 1
   :widths: 34 14 12 12 12 16

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Status
   * - model_agreement: the model's mean at 100 mV peak and 50 MHz against
       the transistors
     - within 5%
     - 1.39%
     - 2.24%
     - 0.75%
     - met
   * - model_transfer (stretch): the model's transfer from the ideal 2A/pi,
       worst over 10 to 200 mV peak at 50 MHz
     - within 1 dB
     - 2.37 dB
     - 1.88 dB
     - 2.09 dB
     - not met (stretch)
   * - Model's assert and deassert at code 4, no mismatch
     -
     - 50.3, 38.3 mV
     - 50.2, 38.3 mV
     - 48.6, 37.1 mV
     -
   * - Noise estimate at avg, from x and from the comparator (rms)
     -
     - 24, 88 uV
     - 21, 78 uV
     - 28, 96 uV
     -
   * - False-detect odds estimate with no input, code 0, a part
     -
     - 5.0e-8
     - 1.2e-6
     - 2.4e-7
     -

The transfer misses its stretch row, and a faithful model cannot meet it:
the transistors themselves fall 1.5 dB short of 2A/pi at 20 mV (0.841 at
tt, rect bench, extracted core, CI run) and 3.2 dB at 10 mV (0.694, rect
bench, run build/x_transfer of 2026-12-25, extracted core). The model's own
terms are described, with their misses, on its page.

.. figure:: transfer.png

   The mean of x - vref against input amplitude at 50 and 100 MHz, tt: the
   model's curves (model bench) and the rect bench's transistor runs
   (extracted core), both from ``make model-plots`` of 2026-12-27. Above
   100 mV the model runs high, 1.17 of the transistors at 200 mV and 50 MHz
   and 1.28 at 100 MHz, because its single fall rate, read at 25 V/us of
   demand, is too slow there; its 100 MHz curve is not a prediction above
   about 50 mV.

The mean falls with frequency at a fixed amplitude. On the third conveyor
it stays within 0.9 to 1.1 of 2A/pi up to 100 MHz at 100 mV (rectifier_100m,
1.003 to 1.070 at the three corners).

.. figure:: bandwidth.png

   The mean of x - vref over 2A/pi against frequency at 20, 50 and 100 mV
   peak, tt, on transistors (rect bench, extracted core, ``make bandwidth``
   of 2026-12-27; the handover ratio r it fits at 50 MHz is 0.38 at 20 mV).

.. figure:: codes.png

   Assert and deassert amplitude of every code with its window at 50 MHz,
   tt: the model's (model bench) and the hyst bench's on transistors
   (extracted core), both from ``make model-plots`` of 2026-12-27.

losctl control block
--------------------

losctl is a small SystemVerilog block in the 1.2 V core domain, clocked at
155.52 MHz, and is the only block that should drive ``en`` and the code
pins. It raises ``en`` when its ``enable`` register is set and raises
``valid`` 128 cycles (823 ns) later, which covers the slowest wake-up above.
A new code is applied with ``en`` held low for exactly 32 cycles, with the
new code in the middle of that gap. The flag passes through a two-flop
synchroniser and a debounce of 1 to 16 cycles to give ``sd``, which holds
its value while ``valid`` is low, so a code change does not look like a loss
of signal. Its ports, registers, testbench and implementation are on the
losctl control block page.

Open items
----------

The items below are not met; signoff/pending lists each with its run.

* rest_level, assert_code0_cold_high and hysteresis_code0_cold_high: when
  it is cold and the supply high the keep-alive clamps still conduct at
  rest, because the narrow device that feeds the limiter's replica stack
  carries more than twice its share in the cold, and x rests 7.94 mV
  above vref at slow process, 3.6 V and -40 C,
  4.71 mV at fast process, 3.0 V and -40 C and 10.21 mV at fast process,
  3.6 V and -40 C, against 4 mV (dc bench, CI run at 8d6329c, extracted
  core). At slow process, 3.6 V and -40 C code 0 asserts at 16.63 mV but
  falls only at 6.52 mV (8.14 dB), and at fast process, 3.6 V and -40 C it
  asserts too early on the ramp for a figure and does not fall (hyst bench, same run; ``make
  crossings`` also saw it not fall after a burst). Until this is mended, the flag at code 0 may stay
  high with no input when it is cold and the supply high; the mean at
  100 mV at fast process, 3.6 V and -40 C is 1.123.
* The mean at 20 mV peak falls below 0.8 at two crossings of the ranges
  that CI does not run: 0.473 at slow process, 3.0 V and 85 C and 0.741 at
  fast process, 3.0 V and 85 C (``make crossings`` of 2026-12-27, extracted
  core).
* assert_code0_hot_low: at slow process, 3.0 V and 85 C code 0 asserts at
  29.26 mV on the hyst bench, above its window (CI run at 8d6329c), as the
  mean at 20 mV there is 0.473.
* threshold_code0, a printed project row, misses its 15 to 25 mV window in
  seven samples of 60, at tt and ss_cold, up to 26.7 mV (CI run at
  8d6329c). By the 3-sigma estimate of the code table codes 0 to 2 reach
  outside their windows.
* rectifier_high_amplitudes, a printed project row, gives 1.101 and 1.096
  at 160 and 200 mV at ff_hot against 0.9 to 1.1 (CI run at 8d6329c).
* handover_time reads 4.8 to 5.0 ns against its 0.6 ns stretch limit, while
  the mean at 20 mV that it stood for is met at the CI corners.
* model_transfer (stretch) gives 2.37, 1.88 and 2.09 dB against 1 dB.
* The LU.b and wide-metal rows are met by ``make rules`` but stay open as
  sign-off rows, because the sign-off tool drops figures of a bench that
  reads the GDS alone.
* The steady rows (steady/ocadet.toml) run outside CI, by ``make steady``.
  Their last run met every one (verification notes, Steady trips).
