Ocadet datasheet
================

Ocadet is a loss-of-signal detect macro for the receive path of a PON
subscriber chip. It is built in IHP SG13G2 on the sg13_hv MOS devices and
runs from 3.0 to 3.6 V over -40 to 85 C. The macro raises ``flag`` when the
peak differential amplitude at ``inp``/``inn`` rises through a level set by
a 3-bit code (20 to 160 mV peak), and lowers it again about 2.75 dB below
that level. It turns off hard in power-down and gives a valid flag within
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

   The drawn rectifier core, 297.7 by 228.0 um (conveyor A left, the shared
   sink in the middle, conveyor B mirrored right). Drawn by ``make
   layout-picture``.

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
are from the hyst bench at tt in the CI run at 51a036b (extracted core,
no mismatch), which ramps a 50 MHz input up through the assert and back down
through the deassert.

.. list-table::
   :header-rows: 1
   :widths: 8 14 18 18 18 24

   * - Code
     - Nominal, mV peak
     - Window, mV peak
     - Assert at tt, mV peak
     - Hysteresis at tt, dB
     - Status
   * - 0
     - 20
     - 15 to 25
     - no assert
     - none
     - not met
   * - 1
     - 25
     - 18.75 to 31.25
     - 34.8
     - 1.06
     - not met
   * - 2
     - 32
     - 24 to 40
     - 36.1
     - 1.41
     - assert met, hysteresis not met
   * - 3
     - 40
     - 30 to 50
     - 40.6
     - 1.95
     - met
   * - 4
     - 50
     - 37.5 to 62.5
     - 50.3
     - 2.27
     - met
   * - 5
     - 75
     - 56.25 to 93.75
     - 75.9
     - 2.37
     - met
   * - 6
     - 110
     - 82.5 to 137.5
     - 111.7
     - 2.83
     - met
   * - 7
     - 160
     - 120 to 200
     - 162.6
     - 2.79
     - met

The hysteresis must lie between 1.5 and 4 dB at every code. The deassert
level of every code is kept above the no-input floor, which is avg at rest
with no input plus the 3-sigma level of the conveyor and comparator offsets
(10.09 mV above vref at tt, from the release bench and ``make sigma`` on
the extracted core), so that the flag falls with no input. Below about 30 mV peak the rectifier does
not rectify at 50 MHz (the mean is 0.074 of 2A/pi at 20 mV, tt), so the taps
of codes 0, 1 and 2 sit on that floor, and codes 0 and 1 assert late or not
at all. Open items gives the details.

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
charge. When ``en`` rises, the bias tree starts and the conveyors settle
while avg is still clamped. The wake timer charges a cap_cmim from the tree
and raises ``ready``, which releases avg and ungates the flag. With 100 mV at
code 4 the flag then rises once avg crosses the tap. With no input avg stays
near vref plus the larger conveyor offset, under the lowest tap.

.. figure:: wakeup.png

   The wake bench at tt (signoff sim of 2026-12-25, run build/sheet_wake,
   extracted core): en rises with 100 mV peak at 50 MHz and code 4, falls,
   and rises again at code 0 with no input. Drawn by ``make
   datasheet-plots``.

The run that drew this plot (``signoff sim signoff/ocadet.toml wake
--corner tt --out build/sheet_wake``, 2026-12-25, extracted core, at the
bench's earlier maximum step of 0.2 ns) gives a valid flag 553.25 ns after
``en`` and no false assert; at its present 1 ns step the CI run at 51a036b
gives 552.4 ns. In its waveforms ``ready`` rises about 365 ns after each rise of
``en``. While the tree starts, the sink comes up before the conveyors' X
stages and pulls x to ground for about 80 ns, so avg, although clamped, falls
to about 110 mV and then 84 mV below vref through the averager's
resistor, and the tap dips about 110 mV below vref for a moment. x has recovered before ``ready``
rises, and the flag is gated until then, so none of this reaches it (figures
read from the waveforms of that run and of a copy of the deck that also saved
x).

Electrical characteristics
--------------------------

Every row of the specification is listed below with its limit and its
figure at each corner where it runs. Unless a row says otherwise, the figures
come from the CI run at 51a036b of 2026-12-25 (``signoff run`` of both
configurations on a clean clone). "Extracted" means the rectifier core from its extracted
layout with every other block as its schematic. Every bench drives the whole
macro, except dc and pm, which drive the loaded core (bias tree, rectifier
core and averager). The threshold and release rows are the
worst of 20 fixed-seed mismatch samples at each corner, and every other row
runs without mismatch. Stretch rows and design aims are printed by the
sign-off and gate nothing.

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
     - 0.984
     - 0.909
     - 1.049
     - extracted
     - met
   * - core_rectifier_50m: the same, in the core's own configuration
     - 0.9 to 1.1
     - 0.984
     - 0.909
     - 1.049
     - extracted
     - met
   * - dc_transfer: worst error of x - vref from \|vd\|, vd from -200 to
       +200 mV
     - at most 4 mV
     - 1.30 mV
     - not run
     - not run
     - extracted
     - met
   * - rectifier_100m (stretch): as rectifier_50m at 100 MHz
     - 0.9 to 1.1
     - 0.551
     - 0.390
     - 0.806
     - extracted
     - not met
   * - handover_time (stretch): time for x to follow \|vd\| again after a
       zero crossing, 100 mV peak at 50 MHz
     - at most 0.6 ns
     - 5 ns (the bench's ceiling)
     - 5 ns (the bench's ceiling)
     - 5 ns (the bench's ceiling)
     - extracted
     - not met
   * - rectifier_20mv: as rectifier_50m at 20 mV peak
     - at least 0.8
     - 0.074
     - -0.012
     - 0.176
     - extracted
     - not met
   * - rectifier_peak_100mv: highest x - vref over the input's peak,
       100 mV peak at 50 MHz
     - at most 1.15
     - 1.477
     - 1.481
     - 1.482
     - extracted
     - not met
   * - rectifier_gain_50mv (aim): as rectifier_50m at 50 mV peak
     - at least 0.8
     - 0.873
     - not run
     - not run
     - extracted
     - met

The run that drew the plot below (``signoff sim signoff/ocadet.toml dc
--corner tt --out build/sheet_dc``, 2026-12-25, extracted core) gives
1.30 mV, the same as the CI run, with an offset of 0.94 mV at vd = 0. The
error stays between about 0.9 and 1.3 mV over the whole sweep and is largest
at the ends.

.. figure:: dc_transfer.png

   DC transfer of the loaded rectifier core at tt, x - vref against vd
   with the ideal \|vd\| and the error on the right-hand axis (dc bench,
   signoff sim of 2026-12-25, run build/sheet_dc, extracted core with
   schematic bias and averager). Drawn by ``make datasheet-plots``.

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
     - 43.4 to 56.0 mV
     - 48.9 to 62.1 mV
     - 38.1 to 49.8 mV
     - extracted
     - met
   * - hysteresis at code 4
     - 1.5 to 4 dB
     - 2.27 dB
     - 2.14 dB
     - 2.38 dB
     - extracted
     - met
   * - hysteresis at code 7
     - 1.5 to 4 dB
     - 2.79 dB
     - 2.70 dB
     - 3.02 dB
     - extracted
     - met
   * - hysteresis at code 0
     - 1.5 to 4 dB
     - no assert
     - no assert
     - 0.79 dB
     - extracted
     - not met
   * - assert_code0 to assert_code7 and hysteresis_other_codes
     - as in the code table
     - as in the code table
     - not run
     - not run
     - extracted
     - codes 0 and 1, and the hysteresis of codes 1 and 2, not met
   * - release_margin_code0: falling trip at code 0 less avg at rest with
       no input, 20 mismatch samples
     - at least 0 mV
     - 2.00 mV
     - 2.71 mV
     - 1.38 mV
     - extracted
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
     - 66.9 ns
     - 80.3 ns
     - 57.3 ns
     - extracted
     - met
   * - burst_deassert: flag fall after the end of that burst, code 4
     - at most 500 ns
     - 110.7 ns
     - 111.7 ns
     - 108.9 ns
     - extracted
     - met
   * - burst_deassert_code0: the same at code 0
     - at most 500 ns
     - 152.2 ns
     - 155.7 ns
     - 149.9 ns
     - extracted
     - met
   * - wakeup_valid: en to a valid flag, 100 mV peak at 50 MHz, code 4
     - at most 1000 ns
     - 552.4 ns
     - 661.7 ns
     - 490.6 ns
     - extracted
     - met
   * - wakeup_no_input: flag rises within 3 us of en with no input, code 0
     - 0
     - 0
     - 0
     - 0
     - extracted
     - met

.. figure:: burst.png

   A burst of 100 mV peak at 50 MHz at code 4 and tt, with avg and tap
   (burst bench, ``make burst`` of 2026-12-25, extracted core).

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
     - 2.485 mA
     - not run
     - not run
     - extracted
     - met
   * - idd_powerdown: vdd and vddl, power-down entered from the running
       state with the input present
     - at most 2000 nA
     - not run
     - not run
     - 103 nA
     - extracted
     - met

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
       vd of plus and minus 100 mV (unity gain in brackets)
     - at least 55 deg
     - 74.3 deg (131 MHz)
     - 78.5 deg (157 MHz)
     - 67.2 deg (119 MHz)
     - extracted
     - met
   * - pm_conveyor_small: the same at plus and minus 20 mV
     - at least 55 deg
     - 71.0 deg
     - 77.8 deg
     - 62.7 deg
     - extracted
     - met

Drawn core
~~~~~~~~~~

The drawn core has no DRC error and matches its schematic in LVS in the CI
run of 2026-12-25. Two of the kit's rules are also measured on the GDS by the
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
     - 10.55 um
     - met by ``make rules``, open as a sign-off row
   * - wide_metal_spacing: smallest gap beside a wide line less its
       required spacing
     - at least 0 um
     - 0.06 um
     - met by ``make rules``, open as a sign-off row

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
it (CI run at 51a036b). The noise figures come from ``.noise`` at a static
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
     - 2.03%
     - 1.43%
     - 1.58%
     - met
   * - model_transfer (stretch): the model's transfer from the ideal 2A/pi,
       worst over 10 to 200 mV peak at 50 MHz
     - within 1 dB
     - 26.4 dB
     - 60 dB (no output)
     - 17.0 dB
     - not met (stretch)
   * - Model's assert and deassert at code 4, no mismatch
     -
     - 47.9, 39.9 mV
     - 51.5, 42.6 mV
     - 44.0, 37.0 mV
     -
   * - Noise estimate at avg, from x and from the comparator (rms)
     -
     - 27, 84 uV
     - 27, 74 uV
     - 32, 90 uV
     -
   * - False-detect odds estimate with no input, code 0, a part
     -
     - 2.7e-5
     - 3.8e-6
     - 1.8e-4
     -

The transfer misses its stretch row because below about 25 mV peak at
50 MHz the conveyors do not hand x over at all, on transistors as in the
model (mean 0.074 of 2A/pi at 20 mV on the rect bench). At 100 MHz the
transistors hand over only from about 100 mV peak: 0.024 of 2A/pi at 75 mV,
0.55 at 100 mV, 0.89 at 150 mV and 0.98 at 200 mV (rect bench sweep at tt,
``make model-plots``, 2026-12-25, extracted core). The model puts that edge
near 45 mV, so its 100 MHz curve below is optimistic, and the transistor
points are marked beside it.

.. figure:: transfer.png

   The mean of x - vref against input amplitude at 50 and 100 MHz, tt: the
   model's curves (model bench, CI run at 51a036b) and the rect bench's
   transistor runs (extracted core, ``make model-plots`` sweep of
   2026-12-25, and the model bench's own run at 100 mV, 50 MHz).

The mean also falls with frequency at a fixed amplitude, and at 20 mV it
falls off a cliff between 30 and 50 MHz, where the conveyors' handover can
no longer end before the input's peak. The design note on the handover
charge fits that loss.

.. figure:: bandwidth.png

   The mean of x - vref over 2A/pi against frequency at 20, 50 and 100 mV
   peak, tt, on transistors (rect bench, extracted core, ``make bandwidth``
   sweep of 2026-12-25).

.. figure:: codes.png

   Assert and deassert amplitude of every code with its window at 50 MHz,
   tt: the model's (model bench, CI run at 51a036b) and the hyst bench's on
   transistors (extracted core, CI run at 51a036b; code 0 gives no assert
   there).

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

The items below are not met. Each figure names its run.

* Codes 0 and 1 miss their assert windows at tt. Code 0 gives no assert on
  its ramp, and code 1 asserts at 34.8 mV against 18.75 to 31.25 mV (CI run
  at 51a036b, extracted core). The rectifier does not rectify below about
  30 mV peak at 50 MHz, so these taps sit on the no-input floor.
* The hysteresis row misses at code 0, with no assert at tt and ss_cold and
  0.79 dB at ff_hot. Codes 1 and 2 give 1.06 and 1.41 dB at tt against
  1.5 dB, because the rectifier's gain climbs steeply between 25 and 40 mV
  and the legs sized for a linear transfer span too small a ratio of
  amplitudes (CI run at 51a036b, extracted core).
* At slow process, 3.0 V and 85 C with high R and C, the mean at 100 mV and
  50 MHz is 0.878 of 2A/pi against 0.9 (``make crossings`` of 2026-12-25,
  extracted core). The four other crossings give 0.982 to 1.031.
* The LU.b and wide-metal rows are met by ``make rules`` but stay open as
  sign-off rows, because the sign-off tool drops figures of a bench that
  reads the GDS alone.
* The stretch rows and aims listed as not met above stay open. In addition
  the conveyor's unity gain is 119 to 157 MHz against an aim of 300 MHz (CI
  run at 51a036b, extracted core), and the sigma of the two conveyors'
  mean offset is 2.05 mV against the threshold error budget's 1.0 mV
  (``make sigma``, tt, extracted core).
