.. ----------------------------------------------------------------------------
.. datasheet.rst : Chivra wideband LNA datasheet
.. ----------------------------------------------------------------------------

===================================================
Chivra duty-cycled wideband LNA, SKY130 hard IP
===================================================

1. Description
==============

Chivra is a wideband low-noise amplifier for a receiver that listens in short
bursts. It gives at least 12 dB of gain from 0.1 to 1.5 GHz between 50 ohm
ports and wakes from power-down in under 500 ns. The input is matched without
inductors by a res_high_po feedback resistor around a cascode common-source
stage. A degenerated cascode second stage and an NMOS source follower drive
the 50 ohm output. A constant-gm bias block sets every current, holds stage
1's gm R_L1 over corners through a loop on replicas of its input device, and
sequences the wake so that the RF stages are released only once the bias has
settled. The companion controller ``chivra_duty`` schedules the bursts.

The block diagram below shows the signal path from left to right. EN reaches
the RF stages only through the bias block.

.. code-block:: text

            +-----------------+      +-----------------+      +-----------------+
    RFIN -->| chivra_stage1   |--D1->| chivra_stage2   |--D2->| chivra_buffer   |--> RFOUT
            | Cin, M1, M2,    |      | C_c, M3 + R_S3, |      | follower M5,    |
            | R_F, R_L1, src1 |      | M4, R_L2        |      | tail M6 + R_S6  |
            +-----------------+      +-----------------+      +-----------------+
               ^ VP1   ^ VCAS1          ^ VB2   ^ VCAS2          ^ VTAIL  ^ ENB_RF
               |       |                |       |                |        |
    EN ------> chivra_bias: constant-gm core with start-up, VP1 loop, replicas,
               delayed enable and power-down switches

    chivra_duty (clk, rst_n, run, period, window, lead) --> lna_en (EN), rx_valid

2. Pins
=======

The following table lists the pins of the core cell ``chivra``.

======== ========= ===========================================================
Pin      Type      Function
======== ========= ===========================================================
RFIN     RF in     50 ohm input, AC coupled on chip by an 80 pF MIM capacitor
RFOUT    RF out    follower output, DC at 0.66 V at tt, for a DC block into
                   50 ohm
EN       digital   high wakes the amplifier, low powers it down
VDD      supply    1.62 to 1.98 V
VSS      ground    ground and substrate
======== ========= ===========================================================

EN is specified from a source of 500 ohm with 1 ns edges. In use it is
driven by ``lna_en`` of ``chivra_duty``, whose pins are listed in section 7.

3. Operating conditions
=======================

The following table gives the conditions over which every figure below holds.
The five corners of the sign-off are the process corners tt, ss and ff at the
extremes of supply and temperature, with resistors and capacitors at their
matching corner.

============ ======= ======= ======= =========================================
Corner       Process Supply  Temp.   Resistors and capacitors
============ ======= ======= ======= =========================================
tt           tt      1.80 V  27 C    typical
ss_hot       ss      1.62 V  85 C    high
ss_cold      ss      1.62 V  -40 C   high
ff_hot       ff      1.98 V  85 C    low
ff_cold      ff      1.98 V  -40 C   low
============ ======= ======= ======= =========================================

The source is 50 ohm and the load is 50 ohm in parallel with 200 fF behind a
1 nF DC block.

4. Electrical characteristics
=============================

The following table gives each figure as its least and greatest value over
the five corners and its value at tt. Its source is one of these:

* extracted: every leaf drawn, extracted for capacitance only (fingers
  merged) and wired by the top's schematic, in ``signoff run
  signoff/chivra.toml``
* extracted core: the whole core extracted from its layout, in ``signoff run
  signoff/chivra_core.toml``
* model: the cascaded block model, whose parameters come from block benches
  on the extracted leaves at the same corner in the same run

Every figure comes from two runs of 2026-12-20: ``signoff run
signoff/chivra.toml --release`` for the whole circuit and the model, and
``signoff run signoff/chivra_core.toml`` for the whole core. The tables are
generated from them by ``make datasheet``. The limit is the specification's,
where it sets one.

.. include:: datasheet/characteristics.rst

The noise figure misses its limit at ss_hot (5.31 dB) and ff_hot (5.03 dB),
at 1.5 GHz, and stays open. Stage 1's input device sets it with the 1.3 pF
that the input node carries, and the active power row at tt bounds the
current that could lower it.

The model's wake-up time is 20 to 30 ns longer than the extracted one,
because its wake constants are fitted to each block's gain at 250 MHz,
where stage 1 settles later than at 1 GHz. It is used for the burst records
only.

5. Typical curves
=================

The curves are drawn by ``python3 -m chivra.plots`` from the waveform and
block files of the run named in section 4, at the five corners.

.. figure:: images/sparam.png

   S21 (solid) and S11 (dotted) on the extracted leaves, with the model's S21
   at tt (dashed). The band is shaded.

.. figure:: images/noise.png

   Noise figure on the extracted leaves, from .noise with the source at 290 K.

.. figure:: images/compression.png

   Gain at 1 GHz against available input power on the extracted leaves.

.. figure:: images/wake.png

   Output tone envelope from the EN edge, from power-down, on the extracted
   leaves (solid) and from the model's wake constants (dashed).

.. figure:: images/burst.png

   Supply power through one burst at a 1% duty cycle (1 us awake in a 100 us
   period) from the model, with the average over 100 bursts in the legend.
   The line at 375 ns marks the end of the controller's least lead.

6. Block budget
===============

The model describes each block by its input impedance with the next block as
its load, its open-circuit voltage gain and its output impedance (each a
rational fit with a few poles and zeros), its noise figure from the previous
block's output impedance, its third-order coefficient from two tone levels,
its wake delay and time constant, and its supply currents. Cascaded with
scikit-rf, it gives S21 at 1 GHz within the error of section 4.

The following table gives the budget at 1 GHz at every corner. Gain is each
block's voltage gain in place. NF and Ga are taken with the previous block's
output impedance as the source. The totals follow Friis and the cascaded
third-order intercept, referred to the available power at RFIN.

.. include:: datasheet/budget.rst

7. Duty-cycle controller
========================

``chivra_duty`` raises ``lna_en`` at the start of each period, raises
``rx_valid`` a lead of L cycles later, holds it for a window of W cycles and
then drops both until the period of P cycles ends. The settings are sampled
only at the start of a period. A lead below 12 cycles is raised to 12, which
covers the worst wake-up of section 4 at the 32 MHz clock, and a period
shorter than L + W + 1 is raised to that. Its full behaviour and timing are
given in the controller's own datasheet (Chivra duty-cycle controller,
sections 2 and 3).

The following table lists its pins.

=========== ====== ====== ===================================================
Pin         Width  Dir.   Function
=========== ====== ====== ===================================================
clk         1      in     clock, 32 MHz in use, signed off at 50 MHz
rst_n       1      in     asynchronous reset, active low
run         1      in     bursts are scheduled while high
period      16     in     burst period in clock cycles
window      16     in     listen window in clock cycles
lead        8      in     cycles from lna_en rising to rx_valid rising
lna_en      1      out    drives EN
rx_valid    1      out    high while the LNA is settled and listening
=========== ====== ====== ===================================================

In the burst bench the controller runs in Icarus under ngspice's d_cosim with
period 40, window 16 and lead 12 on a 32 MHz clock, and drives EN through 500
ohm with 1 ns edges. The tone gain in its rx_valid window is the burst figure
of section 4.

The following table gives the controller's figures from the same sign-off run:
its self-checking testbench and reset test in Icarus, and the stock
OpenROAD flow on sky130hd at 50 MHz with a 5% derate (``flow/run.sh``).

.. include:: datasheet/controller.rst

8. Layout and area
==================

The core is drawn by one gdstk script (``layout/chivra_layout.py``). Every
leaf passes Magic DRC and netgen LVS in its own configuration, and the whole
core is extracted and simulated in ``signoff/chivra_core.toml``. The following
table gives the drawn areas from that run.

============== ============== ================================================
Cell           Area (um2)     Contents
============== ============== ================================================
chivra_stage1  57,876         80 pF MIM input coupling, M1, M2, R_F, R_L1,
                              src1, 57 pF MOS decap
chivra_stage2  3,052          C_c, R_B2, M3 with R_S3, M4, R_L2
chivra_buffer  3,498          follower, header and tail
chivra_bias    8,595          bias core, VP1 loop, replicas, delayed enable
chivra         79,155         the core, 521 by 152 um
============== ============== ================================================

The controller is not part of the drawn core. Its flow result is given in
section 7.

.. figure:: images/core_layout.png

   Core layout from the built GDS.

9. Open items
=============

The noise figure row at ss_hot and ff_hot, the stretch rows (noise figure 3.5
dB at tt, S11 -10 dB at every corner, active power 25 mW at every corner) and
four crossings of the specification's ranges outside the sign-off corners stay
open. Each is listed with its best figure and reason in the sign-off's pending
list, which CI prints.
