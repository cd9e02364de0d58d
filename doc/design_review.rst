.. ----------------------------------------------------------------------------
.. design_review.rst : findings of the plan review and their coverage
.. ----------------------------------------------------------------------------

=====================
Chivra design review
=====================

1. Scope
========

The plan was reviewed before any design work by readers who had only the
specification and the plan. Each finding below is a failing case that they
worked by hand. The table gives its severity (A blocks a row, B risks a row,
C minor), the fix taken into the plan, the test or run that covers it, and
what that run gave. Unless a line says otherwise, the figures come from
``signoff run signoff/chivra.toml`` of 2026-12-20 on the schematic, with
junction areas and estimated wire loads, and are printed per corner by
``python3 -m chivra.figures``. A finding whose run needs corners that are not
closed yet, or the layout, says which step will run it.

2. Findings
===========

The following table lists the findings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 4 22 20 20

   * - #
     - Failing case
     - Sev.
     - Fix
     - Test or run
     - Result
   * - 1
     - Stage 1's load in one piece carries VDD - V_GS1, so 14 to 15 dB of gain draws 6 to 9 mA and the
       active power reaches 25 to 31 mW.
     - A
     - Load split into R_L1 and R_DC with VDD1 decoupled by C_D (57 pF MOS under Cin).
     - power bench: per-block supply current and stage 1 operating point.
     - tt: 4.87, 3.01, 5.04 and 0.36 mA in stage 1, stage 2, follower and bias; 23.9 mW. Stage 1:
       V_GS1 0.757 V, gm1 69.3 mS (gm1 R_s 3.5), V_DS1 0.287 V against V_DSsat1 0.083 V.
   * - 2
     - The noise budget used R_s/R_F for the feedback resistor; the exact term is three times larger and
       NF at ss_hot reaches 4.4 to 5.3 dB.
     - A
     - Exact nodal terms in the budget; NF target 3.5 dB at tt and 4.5 dB at every corner.
     - noise bench: each group's term of F-1 at 1 GHz (f_m1_1g, f_rf_1g, f_stage2_1g and others).
     - tt: M1 0.83, R_F 0.25, R_L1 0.05, stage 2 0.39, follower 0.07. ss_hot: M1 1.35, stage 2 0.55.
       The kit's M1 noise is 1.5 to 2 times 4kTgm, so the row misses at ss_hot (5.63 dB) and
       ff_hot (5.28 dB) and is pending after four recorded attempts.
   * - 3
     - Constant-gm currents fall to 0.55 to 0.7 of typical at ss_cold, starving stage 2 and the tail where
       compression is worst.
     - A
     - Stage 2 and the tail fed from branches that mix the core current with a V_GS/R current.
     - power bench at every corner (i_stage2_ma, i_buffer_ma); p1db at ss_cold.
     - Stage 2 2.79 to 3.37 mA and follower 4.54 to 5.66 mA against 3.01 and 5.04 mA at tt (within
       -10% and +12%). Input P1dB at ss_cold -19.70 dBm. The least drain currents of M3 and M5 under
       compression are not printed yet.
   * - 4
     - Stage 2 at 1.5 mA cuts off near -22 dBm, and a larger R_L2 drops S21 at 1.5 GHz to 10 dB at ss_hot.
     - A
     - I2 3 mA, C at D2 at most 0.3 pF, tail 5 mA.
     - sparam bench: D1 to D2 response (d2_pole_ghz, stage2_gain_1g_db); p1db at tt and ff_cold.
     - D2 pole 4.74 GHz at tt and 3.99 GHz at ss_hot. Stage 2 gain 2.3 dB at tt, below the plan's 3 to
       4 dB after gain was moved into stage 1 for noise (pending). P1dB -18.21 dBm at tt and
       -18.55 dBm at ff_cold.
   * - 5
     - D1's room is about M1's threshold; at ff_hot a -20 dBm swing leaves M1 or M2 in triode.
     - A
     - Headroom rule on D1's trough at ff_hot; M2 at a small V_DSsat; M1's length held at 0.15 um.
     - Stage 1 block testbench at every corner (not a sign-off bench): V_DS - V_DSsat of M1 and M2 at D1's
       lowest point under -20 dBm.
     - At least 133 mV for M1 and M2 at every corner on the first stage 1 (M1 560 um). Not rerun
       after M1 grew to 640 um and M2 shrank to 240 um; the p1db bench does not print it yet.
   * - 6
     - At ss_hot R_in reaches 69 ohm and a wide M1 with the Cin bottom plate gives 1.2 to 1.6 pF, so
       S11 is -7.3 to -9 dB.
     - B
     - One bound of 1.2 pF on the shunt at G1 and RFIN together.
     - sparam bench: rin_1g_ohm and m1_cgg_ff at every corner.
     - M1 cgg 467 fF at tt (493 fF at ff_cold); with the 520 fF bottom plate and 20 fF of wire the shunt
       is 1.01 pF at tt. R_in 53.4 ohm at tt, 68.3 ohm at ss_hot, 35.9 ohm at ff_cold (below the
       plan's 38 ohm, pending); S11 -9.57 dB at worst.
   * - 7
     - The top cell held the wiring between blocks but was never listed, so a swap of two bias lines
       in the top would pass.
     - B
     - The drawn top is listed with its layout; each drawn cell has its own analog configuration.
     - Layout fault swapping two bias lines in the top, caught by LVS.
     - Not run yet: the layout is drawn in the next step.
   * - 8
     - In the power-down window the nodes behind each header are still near their active levels, so
       the bench measures each header's own off current.
     - B
     - Power-down budget per header at its real drain voltage; headers sized for off current.
     - pd bench with windows 5 to 6 us and 10 to 11 us after EN falls and the power-down operating point.
     - 4.8 nA at ff_hot, the greatest of 4.65 nA (first window), 4.66 nA (second) and 4.77 nA
       (operating point).
   * - 9
     - From all nodes at 0 V the core starts trivially, so a dead start-up circuit passes; stage 1's
       start-up is not shown.
     - B
     - Three start-up cases, one from the zero-current state held by initial conditions; stage 1 current
       printed and held by a row.
     - startup bench: EN edge, zero-current state, 10 us supply ramp.
     - Every case reaches 35.1 uA and 4.87 mA at tt, and at least 22.4 uA and 3.42 mA at ss_cold. A
       copy with the start-up injector's drain opened, run once at tt, read 1e-13 uA in the
       zero-current case. The planted fault entry is not built yet.
   * - 10
     - A 31 ns EN low does not discharge the delayed enable, so the headers open 3 ns after EN rises.
     - C
     - EN low resets the delay within 20 ns.
     - Wake bench with a 31 ns EN gap after a burst, at ss_cold and ff_hot.
     - Not run in the wake bench yet. The first bias cell's own testbench showed the delay node empty in
       2.7 to 4.0 ns and the full delay after the gap (153 ns at ss_cold, 83 ns at ff_hot).
   * - 11
     - Charge is not held through a wake: the tail discharges the 1 nF block while hdr3 is off, and a
       large R_B2 C_c makes the interstage recovery 340 ns.
     - C
     - VTAIL released with the headers; R_B2 C_c 15 to 25 ns; wake budget as a sequence.
     - wake bench at every corner.
     - Wake 173.5 ns at tt and 218.5 ns at ss_cold; ENB_RF falls 112 ns after EN at tt and 153 ns at
       ss_cold. R_B2 C_c is 13.9 to 24.3 ns, below 15 ns at ff_cold and ff_hot (stage 2 block
       testbench). V(RFOUT) at the ENB_RF edge is not printed yet.
   * - 12
     - 1 GHz transients over 1 us, a stepped P1dB and fault reruns can exceed 30 minutes of CI.
     - B
     - CPU budget per bench; P1dB settles once, then 11 levels of 20 ns.
     - Wall time of the whole sign-off run.
     - 2 minutes 17 seconds on 8 cores, 17 CPU minutes, schematic. Extracted netlists are not run yet.
   * - 13
     - Rollett K of the whole chain cannot reveal a poor stage 1 loop.
     - B
     - Locked row on the stage 1 loop phase margin.
     - loop bench: Middlebrook double injection across RF with the input open.
     - 65.5 deg at tt, 63.3 deg at ss_cold, 64.4 deg at ff_cold.
   * - 14
     - A 6 dB pad read at 27 C gives 6.13 dB, outside 0.1 dB.
     - C
     - The pad sits at 290 K.
     - pytest on the NF extractor with 6 dB and 3 dB pads simulated at 290 K.
     - Both read their loss within 0.1 dB. The source resistor is noiseless and its 4kT0R_s is added
       by the extractor, because ``temp=16.85`` on a resistor read 317 K.
   * - 15
     - The follower rule "tail at least 1.5 times the peak load current" contradicts the tail at
       ff_cold.
     - C
     - Rule dropped; tail within 15% of 5 mA and the follower's own 1 dB point checked.
     - power bench (tail current); follower block testbench.
     - Tail 4.54 to 5.66 mA. Follower 1 dB point 0.36 to 0.42 V peak at D2 (block testbench).
   * - 16
     - Logic rows are locked though the requirements name only analog blocks.
     - C
     - Kept: the duty-cycle controller is the IP's listen schedule.
     - logic and flow benches.
     - Not built yet (pending).
   * - 17
     - Power-down current read a few microseconds after a burst sees headers with only 0.6 to 1 V across
       them, while a long off time discharges the nodes and puts the whole supply across them.
     - B
     - i_pd_ua is the greatest of both windows and the power-down operating point; headers sized at
       1.98 V; a project row holds the power-down current at every corner against 1 uA.
     - pd bench at every corner; project row ``i_pd_corners``.
     - At most 4.8 nA (ff_hot). The operating point and the windows agree within 3%.
   * - 18
     - The controller's period, window and lead can change inside a period, raising rx_valid with the
       LNA asleep; run low may gate only the outputs.
     - B
     - Settings sampled at the start of a period; run low drops both outputs and clears the counter.
     - Controller testbench changing window and toggling run inside a period.
     - Not built yet (pending); the rule is written in the controller description.
