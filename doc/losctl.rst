losctl control block
====================

losctl sits in the 1.2 V core domain, clocked at 155.52 MHz, and is the only
block that drives the macro's ``en`` and ``code`` pins. It is not built yet.
This page is its description, and the RTL and its testbench must follow it.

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

Operation
---------

When ``enable`` rises, losctl raises ``en`` and counts 128 cycles (823 ns)
before it raises ``valid``. The macro's flag is valid within 1 us of
``en`` at every corner, so the count covers the slowest flag plus the two
synchroniser flops and the longest debounce. ``flag`` passes through two
flops, and ``sd`` changes only after the synchronised flag has held a new
value for ``debounce + 1`` cycles.

A new code is never applied while the macro runs. losctl lowers ``en``,
holds it low for at least 200 ns (32 cycles), changes ``code_out`` in that
time and raises ``en`` again, so the macro re-acquires through its wake path.
This avoids the case where the level shifters' skew passes the tap tree
through another code for a moment and leaves the comparator latched on the
wrong side.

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

The logic testbench must check both a code change with the input present
(``sd`` never falls while ``valid`` is high) and a code change that crosses
the input level (``sd`` takes the new value in the cycle ``valid`` rises).
