.. ----------------------------------------------------------------------------
.. controller.rst : duty-cycle controller, behaviour to be built
.. ----------------------------------------------------------------------------

=====================================
Chivra duty-cycle controller (to do)
=====================================

1. Function
===========

The duty-cycle controller ``chivra_duty`` schedules the listen bursts. It is
not built yet and stands on the pending list. This page fixes the behaviour
that its RTL, its reference model and its testbench must follow.

The following table lists its ports.

=========== ========= =====================================================
Port        Width     Meaning
=========== ========= =====================================================
clk         1         clock, 32 MHz in use, signed off at 50 MHz
rst_n       1         asynchronous reset, active low
run         1         bursts are scheduled while high
period      16        burst period in clock cycles
window      16        listen window in clock cycles
lead        8         cycles from ``lna_en`` rising to ``rx_valid`` rising
lna_en      1         the LNA's EN
rx_valid    1         high while the LNA is settled and listening
=========== ========= =====================================================

2. Settings and run
===================

``period``, ``window`` and ``lead`` are sampled once, at the start of each
period, and held until the next one. A write during a period therefore never
moves the current burst, and ``rx_valid`` can never rise with the LNA asleep.

``run`` low drops ``lna_en`` and ``rx_valid`` at once and clears the period
counter. When ``run`` rises again a new period starts, so every ``lna_en``
rise is followed by a full ``lead`` before ``rx_valid``.

A ``lead`` shorter than the measured wake-up is raised to the minimum, and a
``period`` shorter than ``lead + window + 1`` is raised too.

The testbench must change ``window`` and toggle ``run`` inside a period, and
check that ``rx_valid`` rises only ``lead`` cycles after ``lna_en``.
