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
            | Cin, M1, M2,    |      | C_c, M3 + R_S3  |      | follower M5,    |
            | R_F, R_L1, src1 |      | || C_S3, M4,    |      | tail M6 + R_S6  |
            |                 |      | R_L2            |      |                 |
            +-----------------+      +-----------------+      +-----------------+
               ^ VP1   ^ VCAS1          ^ VB2   ^ VCAS2          ^ VTAIL  ^ ENB_RF
               |       |                |       |                |        |
    EN ------> chivra_bias: constant-gm core with start-up, VP1 loop, replicas,
               delayed enable and power-down switches

    chivra_duty (clk, rst_n, run, period, window, lead) --> lna_en (EN), rx_valid

2. Pins
=======

The following table lists the pins of the core cell ``chivra``, with the
layer and place of each pin in its LEF abstract (``views/chivra.lef``).

======== ========= ====== ===================================================
Pin      Type      Layer  Function and place
======== ========= ====== ===================================================
RFIN     RF in     met3   50 ohm input, AC coupled on chip by an 80 pF MIM
                          capacitor; top edge, left
RFOUT    RF out    met3   follower output, DC at 0.66 V at tt, for a DC block
                          into 50 ohm; right edge
EN       digital   met3   high wakes the amplifier, low powers it down; top
                          edge
VDD      supply    met5   1.62 to 1.98 V; band 8.4 um wide along the bottom
                          edge, the whole width of the core
VSS      ground    met5   ground and substrate; band 5.2 um wide above the
                          VDD band, the whole width of the core
======== ========= ====== ===================================================

EN is specified from a source of 500 ohm with 1 ns edges. In use it is
driven by ``lna_en`` of ``chivra_duty``, whose pins are listed in section 7.
A chip's met4 straps can land on the VDD and VSS bands only in the 14 um at
the core's left edge and the 2.66 um at its right edge, because the LEF
obstructs met4 from x = 14 um to x = 519 um over the whole height of the core.
The LEF is written from the built GDS by Magic (``views/lef.py``), with
obstruction over the rest of the core on every layer up to met5.

3. Operating conditions
=======================

The following table gives the conditions over which every figure below holds.
The five corners of the sign-off are the process corners tt, ss and ff at the
extremes of supply and temperature, with resistors and capacitors at their
matching corner. The whole core extracted with resistance is also judged at
tt_lv_hot, where its S21 at 1.5 GHz is least.

============ ======= ======= ======= =========================================
Corner       Process Supply  Temp.   Resistors and capacitors
============ ======= ======= ======= =========================================
tt           tt      1.80 V  27 C    typical
ss_hot       ss      1.62 V  85 C    high
ss_cold      ss      1.62 V  -40 C   high
ff_hot       ff      1.98 V  85 C    low
ff_cold      ff      1.98 V  -40 C   low
tt_lv_hot    tt      1.62 V  85 C    typical, whole core only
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
* extracted core, RC: the whole core extracted from its layout with
  resistance, at tt, ss_hot, ss_cold, ff_hot and tt_lv_hot, in ``signoff run
  signoff/chivra_core.toml``
* schematic: the leaves' schematics, wired by the top's schematic, in
  ``signoff run signoff/chivra_schematic.toml``, the source that the
  specification states for the input compression point
* model: the cascaded block model, whose parameters come from block benches
  on the extracted leaves at the same corner in the same run

Every figure comes from three runs of 2026-12-22 on one design: ``signoff run
signoff/chivra.toml --release`` for the whole circuit and the model,
``signoff run signoff/chivra_core.toml`` for the whole core and ``signoff
run signoff/chivra_schematic.toml`` for the schematic. Every band is
swept in 25 MHz steps with both of its ends. The tables are
generated from them by ``make datasheet``. The limit is the specification's,
where it sets one.

.. include:: datasheet/characteristics.rst

The noise figure misses its limit at ss_hot (5.35 dB) and ff_hot (5.06 dB),
at 1.5 GHz, and is out of reach. Stage 1's input device sets it with the 1.3
pF that the input node carries, and the active power row at tt bounds the
current that could lower it. On the core extracted with resistance it reads
6.66 dB at ss_hot, and S11 at ss_cold reads -8.04 dB against -8.25 dB on the
leaves, because the resistance of the gate access of M1 and M2 and of the
devices' own contacts is not seen by capacitance-only extraction.

The model's wake-up time is 19 to 32 ns longer than the extracted one,
because each block's wake constants are fitted to its gain at 250 MHz in its
own wake bench, where stage 1 settles later than at 1 GHz. It is used for
the burst records only. The supply energy of one wake comes from each
block's supply current in the same benches and agrees with the whole
circuit's over 800 ns after EN within 0.3% at every corner. It includes the
charge of the 1 nF output block from its power-down state, which the output
node may keep between bursts in a real train.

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
   The line at 406 ns marks the end of the controller's least lead at 32 MHz.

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
only at the start of a period. The least lead is a time, 383.35 ns (the
worst extracted wake-up of section 4, 348.5 ns, with 10% to spare), taken in
cycles of the controller's own clock: a lead below 13 cycles at 32 MHz or 20
cycles at 50 MHz is raised to that. A period shorter than L + W + 1 is
raised to that. Its full behaviour and timing are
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
lead 12 on a 32 MHz clock, raised to 13 cycles, and drives EN through 500
ohm with 1 ns edges. The tone gain in its rx_valid window is the burst figure
of section 4. A second burst bench runs it at 50 MHz at ss_hot, where the
wake-up is longest, with its lead raised to 20 cycles (400 ns): the tone
gain in its window is 14.87 dB.

The following table gives the controller's figures from the same sign-off run:
its self-checking testbench and reset test in Icarus, and the stock
OpenROAD flow on sky130hd at 50 MHz with a 5% derate (``flow/run.sh``).

.. include:: datasheet/controller.rst

8. Supply network
=================

VDD and VSS are met5 bands along the bottom edge, under stage 1's device row
and never over the input capacitor array, whose top plate is G1. Via stacks
land every 5 um on src1's source band and on M1's source band where it meets
the VSS rail. The bias block, which holds the VP1 replica of src1, is fed
from the same tap over src1 by a met5 line of its own and a met4 column to
its rail at the replica, so the replica's source follows src1's. Met4
columns over the buffer carry VDD to a met5 strap over the right-hand blocks
and VSS from the buffer's rail to the band, which widens over them. Every
strap and via stack is sized for the ff_hot current against the DC ratings
of the kit's technology LEF at Tj = 90 C.

The first table gives the worst drop at ff_hot from the VDD pin to each
block's rail (read at its well ties, or at R_L2's head for stage 2), to its
devices' terminals, which adds the drop in their own contacts, and the rise
of each block's devices above the VSS pin. The simulation attaches its
source at the pin labels over the channel between stage 1 and the
right-hand blocks. The second table lists every strap and via stack with its
current at ff_hot and its rating. Both come from the core extracted with
resistance (``signoff run signoff/chivra_core.toml``, ``core`` bench at
ff_hot) and the layout script.

.. include:: datasheet/supply.rst

9. Layout and area
==================

The core is drawn with gdstk, one script a cell in ``layout/`` over a module
of shared drawing primitives, and ``layout/chivra_layout.py`` writes the GDS. Every
leaf passes Magic DRC and netgen LVS in its own configuration, and the whole
core is extracted with resistance and simulated in
``signoff/chivra_core.toml``, where its LEF passes the lef check. The following
table gives the drawn areas from that run.

============== ============== ================================================
Cell           Area (um2)     Contents
============== ============== ================================================
chivra_stage1  57,876         80 pF MIM input coupling, M1, M2, R_F, R_L1,
                              src1, 57 pF MOS decap
chivra_stage2  3,073          C_c, R_B2, M3 with R_S3 and C_S3, M4, R_L2
chivra_buffer  3,498          follower, header and tail
chivra_bias    8,595          bias core, VP1 loop, replicas, delayed enable
chivra         79,230         the core, 522 by 152 um
============== ============== ================================================

The controller is not part of the drawn core. Its flow result is given in
section 7.

.. figure:: images/core_layout.png

   Core layout from the built GDS.

10. Open items
==============

The noise figure row at ss_hot and ff_hot (out of reach), the stretch rows
(noise figure 3.5 dB at tt, S11 -10 dB at every corner, active power 25 mW at
every corner, noise figure on the core extracted with resistance), three
crossings
of the specification's ranges outside the sign-off corners, the Verilog,
Liberty and Touchstone views and the listen mode stay open. Each is listed with its best figure and reason in the sign-off's pending
list, which CI prints.

Appendix A. Bench figures
=========================

The following tables give every figure that each bench printed at each
corner, first for the whole circuit on the extracted leaves and then for the
core extracted with resistance. They are generated by ``make datasheet`` from
the runs that section 4 names. Each bench prints its figures as
``name = number`` in the unit that its name ends with. The ``f_*`` figures
are each group's terms of the noise factor F-1 at 0.2, 1 and 1.5 GHz. On the
extracted leaves the devices are renumbered, so only whole blocks are
grouped (the schematic's device groups are in the design notes). The startup
figures a, b and c are its three cases. The p1db bench's ``gain_small_db`` is
its -40 dBm level, which the reader holds within 0.05 dB of the AC gain
(``gain_ac_db``). The model's figures are its cascade
at 1 GHz (``*_model_*``), the whole circuit that it is held to
(``*_circuit_*``), each block's gain and noise figure in place, each block's
wake delay and time constant, and each block's supply current delay and time
constant (``i_delay_*``, ``i_tau_*``). The logic and flow benches run once,
with no corner, and burst_50m and core_noise run at ss_hot alone. In the
core's table ``drop_rail_*`` is read at each block's well ties (stage 2 at
R_L2's head), and ``drop_vdd_*`` and ``rise_vss_*`` at its devices'
terminals.

.. include:: datasheet/figures.rst
