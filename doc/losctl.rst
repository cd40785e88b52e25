losctl control block
====================

losctl sits in the 1.2 V core domain, clocked at 155.52 MHz, and is the only
block that drives the macro's ``en`` and ``code`` pins. It is written in
plain synthesisable SystemVerilog (rtl/losctl.sv) with an asynchronous,
active-low reset, and holds 24 flops. This page is its description, and the
RTL and its testbench follow it.

Ports
-----

=============== ========= ===================================================
Port            Direction Function
=============== ========= ===================================================
clk             input     155.52 MHz core clock
rst_n           input     asynchronous reset, active low
enable          input     register: run the detector
code[2:0]       input     register: threshold code
debounce[3:0]   input     register: flag must hold a new value for
                          debounce + 1 cycles before sd follows it
en              output    to the macro
code_out[2:0]   output    to the macro's code pins
flag            input     from the macro, asynchronous
valid           output    sd may be used
sd              output    debounced signal detect
=============== ========= ===================================================

Every output is a flop, and every flop resets to 0.

Operation
---------

When ``enable`` rises, losctl raises ``en`` and counts 128 cycles (823 ns)
before it raises ``valid``. The macro's flag is valid within 1 us of
``en`` at every corner, so the count covers the slowest flag plus the two
synchroniser flops and the longest debounce. ``flag`` passes through two
flops, and ``sd`` changes only after the synchronised flag has held a new
value for ``debounce + 1`` cycles. For example, with ``debounce`` at 3 a
flag pulse of four cycles reaches ``sd`` at the fifth clock edge after the
one at which the first flop samples it (one edge for the second flop and
four for the debounce), and a pulse of three cycles never reaches it.

A new code is never applied while the macro runs. losctl lowers ``en``,
holds it low for at least 200 ns (32 cycles), changes ``code_out`` in that
time and raises ``en`` again, so the macro re-acquires through its wake path.
This avoids the case where the level shifters' skew passes the tap tree
through another code for a moment and leaves the comparator latched on the
wrong side.

The gap is built the same way whatever lowered ``en``. Once ``en`` falls it
stays low for at least 32 cycles, even if ``enable`` returns sooner.
``code_out`` takes a pending code 16 cycles after ``en`` falls, and ``en``
rises only once ``code_out`` has then held for 16 more cycles. A code
change while running therefore gives a gap of exactly 32 cycles with the new
code in its middle. Later in a power-down, a new code reaches ``code_out``
in the next cycle, and ``en`` waits up to 16 cycles after it if ``enable``
rises at once. Several code changes inside one gap are taken one after
another, and ``en`` rises 16 cycles after the last of them.

==================== ===== ================================================
Register             Bits  Function
==================== ===== ================================================
off_count            5     cycles since ``en`` fell, saturating at 31; a
                           code load sets it to 16
wake_count           7     cycles since ``en`` rose, up to 127; ``valid``
                           rises at the next edge
flag_meta, flag_sync 1, 1  flag synchroniser
hold_count           4     cycles for which ``flag_sync`` has differed from
                           ``sd`` while ``valid`` is high
==================== ===== ================================================

valid and sd around a power-down
--------------------------------

Whenever losctl lowers ``en``, for any reason (``enable`` low or a code
change), ``valid`` falls in the same cycle. While ``valid`` is low, ``sd``
holds its last value. In the cycle in which ``valid`` rises again, ``sd``
is loaded from the synchronised flag directly, without the debounce.

Without this rule a code change looks like a loss of signal. With 100 mV at
the input, ``sd`` high and a debounce of one cycle, a change from code 4 to
code 5 holds ``en`` low for 200 ns, and the flag stays low until about 300 to
600 ns after ``en`` rises. If ``valid`` followed ``enable`` instead, ``sd``
would fall for several hundred nanoseconds, far longer than the longest
debounce (16 cycles, 103 ns). If ``sd`` were frozen but never reloaded, it
could be stale when ``valid`` returns.

Testbench
---------

The testbench (rtl/tb/losctl_tb.sv) runs losctl against a behavioural model
of the macro's flag (rtl/tb/macro_flag.sv). The model keeps its flag low in
power-down and until its wake time after ``en`` rises. It then asserts once
the input has been above the code's assert level for its assert delay, and
deasserts once the input has been below the release level, 2.75 dB lower,
for its deassert delay. Two copies of the testbench run side by side, one
with the macro's fast flag and one with a flag slower than the slow corner's
measured wake-up (661.9 ns in the wakeup_valid row at ss_cold in the CI run
at 131b50a, and 661.7 ns in the CI run at 51a036b, extracted core).

=========== ========== ============ ============== ===============
Setting     Wake (ns)  Assert (ns)  Deassert (ns)  Flag low after
                                                   en falls (ns)
=========== ========== ============ ============== ===============
short       250        50           50             2
long        450        250          500            20
=========== ========== ============ ============== ===============

Each copy runs directed cases (a wake, code changes with 100 mV present,
code changes that cross the input level in both directions, several codes in
one gap, power-downs long and short, loss and return of the input, flag
pulses at debounce 0, 1, 7 and 15), then 200 random steps of enables,
codes, input levels, debounce settings and flag glitches with a fixed seed.
A monitor judges every cycle, and each miss counts as a failure.

======================= ====================================================
Check                   Fails when
======================= ====================================================
valid_timing            ``valid`` rises other than exactly 128 cycles after
                        ``en``, later than 1 us after it, or not at all
valid_with_en           ``valid`` is high with ``en`` low, or falls while
                        ``en`` stays high
code_gap                ``code_out`` changes with ``en`` high on either
                        side of the clock edge, or ``en`` is low for fewer
                        than 32 cycles
sd_hold                 ``sd`` changes while ``valid`` stays low
sd_load                 ``sd`` differs from the synchronised flag in the
                        cycle ``valid`` rises
debounce                with ``valid`` high, ``sd`` changes other than
                        exactly when the synchronised flag has held a new
                        value for ``debounce + 1`` cycles
code_change_present     ``sd`` is low with ``valid`` high through a code
                        change under 100 mV that both codes detect
code_change_crossing    ``sd`` lacks the new code's value in the cycle
                        ``valid`` rises (100 mV, codes 2 to 7, 7 to 5, 6 to 4)
settled_at_valid        ``sd`` lacks the model's settled flag as ``valid``
                        rises after a wake
glitch                  a flag pulse of ``debounce`` cycles reaches ``sd``,
                        or one of ``debounce + 1`` cycles does not reach it
                        exactly ``debounce + 3`` cycles after the falling
                        clock edge at which it starts, or the pulse on
                        ``sd`` is not ``debounce + 1`` cycles long
sequence                a directed case times out or ends with the wrong
                        ``code_out`` or ``sd``
unknown_output          an output is X or Z after reset
======================= ====================================================

The reset test (rtl/tb/losctl_reset_tb.sv) holds ``rst_n`` low with every
input driven and ``flag`` low, high, floating and unknown in turn, releases
it and samples the outputs for 300 cycles. A floating or unknown flag is
driven high 100 cycles after the release, well before ``valid`` rises. A
last case resets the block in the middle of a run and samples it 1 ns later,
with no clock edge. Each output bit seen unknown in a case counts once.

``python3 -m ocadet.rtl`` compiles both with ``iverilog -g2012`` and runs
them, and its last two lines are ``failures = N`` and
``unknown_outputs = N``. It fails with no figure if a source does not
compile, a simulation stops with an error, or a last line is missing or
garbled. It is the ``rtl`` bench of signoff/ocadet.toml, behind the rows
logic_bench and logic_reset.

Results
-------

``signoff sim signoff/ocadet.toml rtl --corner tt`` (2026-12-25, the RTL in
Icarus 13) gives 0 failures and 0 unknown outputs.

The planted fault tests/faults/losctl_valid_64.patch raises ``valid`` 64
cycles after ``en``. On a patched copy the testbench gives 319 failures:
valid_timing in both copies, and in the long copy code_change_present,
code_change_crossing and settled_at_valid, because ``sd`` is loaded before
the slow flag has risen.

The RTL also synthesises in Yosys (read_slang and the generic synth,
2026-12-25) to 24 flops and no latch. The OpenROAD flow is described below.

Implementation
--------------

losctl is placed and routed by the stock OpenROAD-flow-scripts on the
ihp-sg13g2 platform. ``make flow`` runs flow/run.py, which takes
rtl/losctl.sv (``LOSCTL_RTL`` names another file) through synthesis,
floorplan, placement, clock tree synthesis, routing and finish, with
flow/config.mk and flow/constraint.sdc. Its working folders are under
build/flow/, and each run starts from an empty one. The flow's own LVS
target does not run as installed, so the script does not call it.

The flow repairs two Liberty corners together: slow (1.08 V, 125 C) and
fast (1.32 V, -40 C), with margins of 0.1 ns on setup and hold. Every corner
gets a derate of 5% early and late on cells and nets, and a clock uncertainty
of 0.2 ns for setup and 0.05 ns for hold. Register inputs arrive 0.1 to
2.0 ns and outputs are due 0 to 2.0 ns after the registers' mean clock
arrival, so the port delays are set again once the tree is built and timing
is repaired after that. The macro's ``flag`` is asynchronous and goes to the
two-flop synchroniser only, so it has no hold check and its setup check is
replaced by a 1 ns bound on the delay to the first flop.

The figures are read from the routed database in a separate OpenROAD
session, with the parasitics that OpenRCX extracts from the routing. The
platform has one set of extraction rules, which is used at both corners. The
slack of a corner is the worse of setup and hold there, and the violation
count adds the detailed router's last DRC count and the antenna checker's
nets.

The run below is ``make flow`` on rtl/losctl.sv of 2026-12-25 (the routed
layout, timed with OpenRCX parasitics).

============================= ================================================
Figure                        make flow of 2026-12-25, routed layout
============================= ================================================
die                           99.4 um by 99.4 um (core area 3429 um2)
utilisation                   60% planned, 71% after repair
cells, without fill           160, of which 24 flops, 5 clock buffers and 23
                              repair buffers
slack_slow_ns                 0.321 (hold)
slack_fast_ns                 0.137 (hold)
violations                    0 (no DRC and no antenna violation)
CPU time                      96 s (77 s user, 18 s system) and 77 s wall,
                              on two threads
============================= ================================================

The flow was first brought up on a stand-in with the same ports and 28
flops, which gave 0.333 ns, 0.128 ns and no violation, and is not kept.

The power ring takes 17.5 um on each side, which is most of the die at this
size. The flow's KLayout deck (its ``drc`` target) was run once on the same
layout and reports only its 15 density and fill rules, which hold for a whole
chip and not for a block of this size. The bench ``flow`` of the macro's
sign-off configuration runs the same script, and ``signoff sim`` took its
three figures. A whole sign-off run was not made.
