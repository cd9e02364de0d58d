.. ----------------------------------------------------------------------------
.. controller.rst : duty-cycle controller datasheet
.. ----------------------------------------------------------------------------

===============================
Chivra duty-cycle controller
===============================

1. Function
===========

The duty-cycle controller ``chivra_duty`` schedules the listen bursts of the
LNA. Each period starts by raising ``lna_en``, waits ``lead`` cycles for the
LNA to wake, holds ``rx_valid`` high for ``window`` cycles, and then drops
both outputs until the next period. Both outputs are driven straight from
flip-flops, so ``lna_en`` carries no glitch. The block is synthesisable
SystemVerilog with an asynchronous reset.

The following table lists its ports.

=========== ========= =========== ==========================================
Port        Width     Direction   Meaning
=========== ========= =========== ==========================================
clk         1         in          clock, 32 MHz in use, signed off at 50 MHz
rst_n       1         in          asynchronous reset, active low
run         1         in          bursts are scheduled while high
period      16        in          burst period in clock cycles
window      16        in          listen window in clock cycles
lead        8         in          cycles from ``lna_en`` to ``rx_valid``
lna_en      1         out         the LNA's EN
rx_valid    1         out         high while the LNA is settled and listening
=========== ========= =========== ==========================================

2. Timing
=========

A period starts at the rising edge of ``clk`` that samples ``period``,
``window`` and ``lead``. Cycle 0 is the clock cycle after that edge. The
settings are raised to their minimum as they are sampled, giving the
effective values below, where ``LEAD_MIN`` is the least lead in cycles
(section 3).

============ ==========================================
Value        Effective
============ ==========================================
L            max(``lead``, ``LEAD_MIN``)
W            ``window``
P            max(``period``, L + W + 1)
============ ==========================================

The following table gives the outputs against the cycle of the period.

======================================= ============ ============
Cycles of the period                    ``lna_en``   ``rx_valid``
======================================= ============ ============
0 to L - 1 (lead)                       high         low
L to L + W - 1 (window)                 high         high
L + W to P - 1 (rest, at least 1)       low          low
======================================= ============ ============

``lna_en`` is therefore high for L + W cycles and ``rx_valid`` for the last
W of them. ``rx_valid`` rises exactly L cycles after ``lna_en``, and both
fall on the same edge. Cycle P is cycle 0 of the next period.

3. Least lead
=============

The least lead is set as a time, so that it holds at every clock. The
parameter ``LEAD_MIN_PS`` is 383350 ps (383.35 ns): the worst extracted
wake-up, 348.5 ns, with 10% to spare. That wake-up is the wake bench's
``t_wake_ns`` on the extracted leaves at ss_hot, in ``signoff run
signoff/chivra.toml --release`` of 2026-12-20. The parameter
``CLK_PERIOD_PS`` is the clock period, and the least lead in cycles is

``LEAD_MIN`` = ceil(``LEAD_MIN_PS`` / ``CLK_PERIOD_PS``)

so that it never lasts less than ``LEAD_MIN_PS``. The following
table gives it at each clock for which the controller is specified.

============ ================= ============ ============ =====================
Clock        ``CLK_PERIOD_PS`` LEAD_MIN     Least lead   Set by
============ ================= ============ ============ =====================
32 MHz       31250             13 cycles    406.25 ns    in use; burst bench
50 MHz       20000             20 cycles    400 ns       flow (sign-off clock);
                                                         burst_50m bench
============ ================= ============ ============ =====================

``CLK_PERIOD_PS`` defaults to 20000 ps, the fastest specified clock, so an
instance that does not set it gets a lead long enough at either clock (20
cycles last 625 ns at 32 MHz). An instance must set it to its own clock
period: at a clock faster than the one set, the lead in cycles would last
less than the wake-up. A least lead of more than 255 cycles, which the 8-bit
``lead`` could never reach, or a period of 0 stops elaboration with an
error.

The OpenROAD flow (``flow/config.mk``) synthesises the controller with
``CLK_PERIOD_PS`` 20000 for the 20 ns clock of ``flow/constraint.sdc``, and
``flow/run.sh`` stops when the two disagree. The burst bench
(``benches/burst.sp``) runs the controller at 32 MHz and the bench
``burst_50m`` (``benches/burst_50m.sp``) at 50 MHz, each with ``lead`` tied
to 12 so that the least lead raises it. In ``signoff sim`` runs of
2026-12-21 the rx_valid window opened 406.25 ns after EN at 32 MHz, with a
tone gain of 14.63 dB over the window at tt and 14.73 dB at ss_hot, and
400 ns after EN at 50 MHz, with 14.77 dB at ss_hot, where the wake-up is
longest (row ``function_50mhz``, at least 12 dB).

4. Settings and run
===================

Settings are sampled only at the start of a period and held until the next
start. A write during a period, whether in the lead, the window or the rest,
never moves the current burst and takes effect from the next period.

The first rising edge that samples ``run`` high after reset, or after ``run``
was low, starts a period. The first rising edge that samples ``run`` low
clears the period counter and drives ``lna_en`` and ``rx_valid`` low, so
both are low one edge after ``run`` falls, in the lead as in the window.
When ``run`` rises again a new period starts with freshly sampled settings,
so every rise of ``lna_en`` is followed by a full lead before ``rx_valid``.

A ``window`` of 0 gives a period with no burst. Both outputs stay low for
P = max(``period``, L + 1) cycles, after which the next period samples the
settings again.

5. Reset
========

``rst_n`` low clears every flip-flop at once, without a clock, so both
outputs are low and known from the fall of ``rst_n``. After release the first
rising edge that samples ``run`` high starts a period. The block has no reset
synchroniser of its own. ``rst_n`` should therefore be released with ``run``
low or away from the rising edge of ``clk``.

6. Verification
===============

The bench ``logic`` (``python3 -m chivra.logic``) lints the RTL with
Verilator (``-Wall``, any warning fails), then runs the testbench once at
each clock of section 3 and the reset test, in Icarus. ``failures`` and
``checks`` add up the two clocks. It prints no figure when a tool fails,
times out or leaves other than one readable summary line in each run.

The testbench sets only ``CLK_PERIOD_PS`` on the controller, so that it
checks the least lead that the RTL holds. Its model derives the least lead
on its own, as the fewest whole cycles that last 383.35 ns, and a check
fails unless that is the number of cycles in the table of section 3. It
compares both outputs at every cycle against a behavioural model that keeps
the absolute cycle numbers of each burst's edges. It also checks, on the
outputs alone, that ``rx_valid`` rises exactly L cycles after ``lna_en``, at
least 383.35 ns of simulated time after it, and is never high while
``lna_en`` is low. With a fixed seed it covers random settings, settings
written inside the lead and inside the window, ``run`` dropped inside the
lead and inside the window (and on the first and last cycle of each phase),
every ``lead`` from 0 to ``LEAD_MIN`` + 1, ``period`` below L + W + 1,
``window`` of 0, periods from the shortest to the longest (65791 cycles),
and a reset inside a burst. It stops itself after 5,000,000 cycles.

The reset test runs at 50 MHz. It holds the settings at fixed values and
samples both outputs every nanosecond from the fall of ``rst_n``, with the
clock still stopped, through the release and 2000 cycles of bursts, a second
reset inside a burst, and a release on a clock edge with ``run`` low. Any
value other than 0 or 1 (X or Z) counts as unknown.

The following table gives the figures of the bench and their limits, from
``signoff sim signoff/chivra.toml logic`` of 2026-12-21, the first run with
the least lead set as a time (the release run of 2026-12-20 counted 1158998
checks at 50 MHz alone).

================== ============== ============
Figure             Limit          Result
================== ============== ============
failures           0              0
checks             at least 100   2323050
unknown_outputs    0              0
================== ============== ============

The planted fault ``rx_valid_early`` raises ``rx_valid`` one cycle before the
lead ends. The testbench reports 5205 failures with it applied, at both
clocks, among them rises of ``rx_valid`` less than 383.35 ns after
``lna_en``.
