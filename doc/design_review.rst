.. ----------------------------------------------------------------------------
.. design_review.rst : findings of the plan review and their coverage
.. ----------------------------------------------------------------------------

=====================
Chivra design review
=====================

1. Scope
========

The plan was reviewed before any design work by readers who had only the
specification and the plan, and each change to the architecture was reviewed
the same way by one reader before its design work: revision 1 (findings 19 to
23), revision 2 (findings 24 to 31) and stage 2's bypass capacitor C_S3
(findings 55 to 62, a reader given the specification, the plan and the
proposed change with its schematic runs). Findings 32 to 35 came from a review
of the drawn core, made by reading its netlists, layout script, benches and
waveforms and by runs with one change each on copies, and findings 36 to 40
from the review of the supply network, the delivered views and the listen
mode by one reader given only the specification, the plan and the measured
figures. Each finding below is a failing case that the reader worked by hand.
Finding 53 is a bench fault found later by a rerun of the p1db bench, and
finding 54 a miss on the core extracted with resistance at a corner that no
configuration ran. Findings 41 to 52, on the core extracted with resistance,
enter the table with the redraw that they cover. The table gives its severity
(A blocks a row, B risks a row, C minor), the fix taken into the plan, the test
or run that covers it, and what that run gave.

Unless a line says otherwise, the results quote the release run of
2026-12-22 at commit 001ee45 (``signoff run signoff/chivra.toml --release``),
``signoff run signoff/chivra_core.toml`` and ``signoff run
signoff/chivra_schematic.toml`` of the same tree, on the extracted leaves
(every leaf drawn, extracted for capacitance and simulated with its fingers
merged) unless they name the schematic, printed per corner by ``python3 -m
chivra.figures``. Device margins come from the review
bench on the schematic (``make review``, section 3), because device probes
need the schematic's device names. Figures of the first cut, for findings
that the revision did not touch, come from the first cut's schematic run and
say so.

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
     - Load split into R_L1 and R_DC with VDD1 decoupled by C_D (57 pF MOS, first under Cin, now
       beside it, finding 24).
     - power bench: per-block supply current and stage 1 operating point.
     - First cut: 23.9 mW at tt. R_DC was replaced by src1 in revision 1 (findings 19 and 20). Now
       tt: 5.17, 3.18, 5.03 and 0.36 mA in stage 1, stage 2, follower and bias; 24.72 mW. Stage 1:
       V_GS1 0.743 V, V_DS1 0.321 V; gm1 76.2 mS on the schematic.
   * - 2
     - The noise budget used R_s/R_F for the feedback resistor; the exact term is three times larger and
       NF at ss_hot reaches 4.4 to 5.3 dB.
     - A
     - Exact nodal terms in the budget; NF target 3.5 dB at tt and 4.5 dB at every corner.
     - noise bench: each group's term of F-1 at 1 GHz (f_m1_1g, f_rf_1g, f_stage2_1g and others).
     - First cut: 5.63 dB at ss_hot, pending after four attempts. After revision 1 and five more
       attempts: 4.40, 5.31, 4.02, 5.03 and 3.47 dB at tt, ss_hot, ss_cold, ff_hot and ff_cold on
       the extracted leaves, and 4.43, 5.35, 4.05, 5.06 and 3.53 dB since finding 54; the row stays
       pending (finding 21).
   * - 3
     - Constant-gm currents fall to 0.55 to 0.7 of typical at ss_cold, starving stage 2 and the tail where
       compression is worst.
     - A
     - Stage 2 and the tail fed from branches that mix the core current with a V_GS/R current.
     - power bench at every corner (i_stage2_ma, i_buffer_ma); p1db at ss_cold.
     - Stage 2 2.95 to 3.63 mA and follower 4.53 to 5.66 mA against 3.18 and 5.03 mA at tt (within
       -7% and +14%). Input P1dB at ss_cold -19.76 dBm (-19.87 dBm on the schematic). At -20 dBm M3
       keeps at least 0.73 mA and M5 at least 1.15 mA (review bench, ss_cold).
   * - 4
     - Stage 2 at 1.5 mA cuts off near -22 dBm, and a larger R_L2 drops S21 at 1.5 GHz to 10 dB at ss_hot.
     - A
     - I2 3 mA, C at D2 at most 0.3 pF, tail 5 mA.
     - sparam bench: D1 to D2 response (d2_pole_ghz, stage2_gain_1g_db); p1db at tt and ff_cold.
     - D2 pole 5.0 GHz at tt and 4.5 GHz at ss_hot, with C_S3's zero (finding 54). Stage 2 gain 2.20 dB
       at tt and 1.48 dB at ff_hot, below the plan's 3 to 4 dB (pending). P1dB -18.48 dBm at tt and
       -18.08 dBm at ff_cold.
   * - 5
     - D1's room is about M1's threshold; at ff_hot a -20 dBm swing leaves M1 or M2 in triode.
     - A
     - Headroom rule on D1's trough at ff_hot; M2 at a small V_DSsat; M1's length held at 0.15 um.
     - Stage 1 block testbench at every corner (not a sign-off bench): V_DS - V_DSsat of M1 and M2 at D1's
       lowest point under -20 dBm.
     - Review bench on the schematic: M1 at least 115 mV (ff_hot) and M2 at least 47 mV (ss_hot) above
       V_DSsat at D1's lowest point. M2 misses the plan's 50 mV by 3 mV at ss_hot; the P1dB row is
       met there (-19.57 dBm).
   * - 6
     - At ss_hot R_in reaches 69 ohm and a wide M1 with the Cin bottom plate gives 1.2 to 1.6 pF, so
       S11 is -7.3 to -9 dB.
     - B
     - One bound of 1.2 pF on the shunt at G1 and RFIN together.
     - sparam bench (rin_1g_ohm) at every corner; review bench (M1's cgg); extraction of stage 1.
     - M1 cgg 574 fF at tt (596 fF at ff_cold). Extracted RFIN 0.58 pF and G1 0.10 pF to other nets,
       so the shunt is about 1.26 pF, over the bound (finding 24). R_in at 1 GHz 42.3 to 60.5 ohm.
       S11 -8.25 dB at ss_cold, within the row and outside the plan's -9.5 dB (pending).
   * - 7
     - The top cell held the wiring between blocks but was never listed, so a swap of two bias lines
       in the top would pass.
     - B
     - The drawn top is listed with its layout; each drawn cell has its own analog configuration.
     - Layout fault swapping VB2 and VCAS2 in the top (``signoff/chivra_core.toml``), caught by LVS.
     - Caught: the faults check of ``signoff run signoff/chivra_core.toml`` reports unmatched nets
       vcas2 and vb2 in the patched top.
   * - 8
     - In the power-down window the nodes behind each header are still near their active levels, so
       the bench measures each header's own off current.
     - B
     - Power-down budget per header at its real drain voltage; headers sized for off current.
     - pd bench with windows 5 to 6 us and 10 to 11 us after EN falls and the power-down operating point.
     - 20.2 nA at ff_hot, the greatest of 20.2 nA (first window), 19.7 nA (second) and 18.9 nA
       (operating point).
   * - 9
     - From all nodes at 0 V the core starts trivially, so a dead start-up circuit passes; stage 1's
       start-up is not shown.
     - B
     - Three start-up cases, one from the zero-current state held by initial conditions; stage 1 current
       printed and held by a row.
     - startup bench: EN edge, zero-current state, 10 us supply ramp.
     - Every case reaches 35.4 uA and 5.17 mA at tt, and at least 23.3 uA and 3.19 mA at ss_cold.
       The planted fault ``startup_injector_open`` (schematic and layout) is caught by the startup
       row in the faults check.
   * - 10
     - A 31 ns EN low does not discharge the delayed enable, so the headers open 3 ns after EN rises.
     - C
     - EN low resets the delay within 20 ns.
     - Wake bench with a 31 ns EN gap after a burst, at ss_cold and ff_hot.
     - Wake bench, second copy at every corner: ENB_RF falls 168.2 ns after the second EN edge at
       ss_cold and 92.6 ns at ff_hot, as after a long power-down, and the wake after the gap is at
       most 344.5 ns (ss_hot).
   * - 11
     - Charge is not held through a wake: the tail discharges the 1 nF block while hdr3 is off, and a
       large R_B2 C_c makes the interstage recovery 340 ns.
     - C
     - VTAIL released with the headers; R_B2 C_c 15 to 25 ns; wake budget as a sequence.
     - wake bench at every corner.
     - Wake 261.5 ns at tt and 348.5 ns at ss_hot; ENB_RF falls 124 ns after EN at tt and 166 ns at
       ss_cold. V(RFOUT) at the ENB_RF edge is -0.03 to 0.47 V. R_B2 C_c is 17 to 27 ns with C_c 3 pF
       and R_B2 7 kohm.
   * - 12
     - 1 GHz transients over 1 us, a stepped P1dB and fault reruns can exceed 30 minutes of CI.
     - B
     - CPU budget per bench; P1dB settles once at -40 dBm, then 18 levels of 20 ns.
     - Wall time of the whole sign-off run.
     - 8 minutes 5 seconds on 8 cores for ``signoff/chivra.toml`` on the extracted leaves with its
       three planted faults, beside the core's configuration. Magic's netlists, with one device per finger, made p1db and
       wake seven times slower, so the fingers are merged before simulation.
   * - 13
     - Rollett K of the whole chain cannot reveal a poor stage 1 loop.
     - B
     - Locked row on the stage 1 loop phase margin.
     - loop bench: Middlebrook double injection across RF with the input open.
     - 69.1 deg at tt, 66.5 deg at ss_hot, 71.0 deg at ff_cold.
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
     - Tail 4.53 to 5.66 mA. M5's least current at -20 dBm is 1.15 mA (review bench, ss_cold).
   * - 16
     - Logic rows are locked though the requirements name only analog blocks.
     - C
     - Kept: the duty-cycle controller is the IP's listen schedule.
     - logic and flow benches; burst bench with EN from the controller under d_cosim at every corner.
     - No failed check in 2,323,050 over both clocks, no unknown output after reset; flow routed with
       no violation, worst slack 0.208 ns (slow) and 0.283 ns (fast); burst tone gain at least
       13.13 dB (ff_hot).
   * - 17
     - Power-down current read a few microseconds after a burst sees headers with only 0.6 to 1 V across
       them, while a long off time discharges the nodes and puts the whole supply across them.
     - B
     - i_pd_ua is the greatest of both windows and the power-down operating point; headers sized at
       1.98 V; a project row holds the power-down current at every corner against 1 uA.
     - pd bench at every corner; project row ``i_pd_corners``.
     - At most 20.2 nA (ff_hot). The operating point and the windows agree within 7%.
   * - 18
     - The controller's period, window and lead can change inside a period, raising rx_valid with the
       LNA asleep; run low may gate only the outputs.
     - B
     - Settings sampled at the start of a period; run low drops both outputs and clears the counter.
     - Controller testbench changing every setting and dropping run inside the lead and the window;
       planted fault ``rx_valid_early``.
     - No failed check; the planted fault (rx_valid one cycle early) gives 5,205 failed checks over
       both clocks.
   * - 19
     - Active power at tt: the other blocks draw 8.41 mA and the VP1 branch I1/50, so the row fails
       above an I1 of 5.37 mA; the follower cannot give current back.
     - A
     - I1 about 5.1 mA with the branch at 1:100; power re-summed.
     - power bench at tt, each cell's current.
     - 24.72 mW at tt: stage 1 5.17, stage 2 3.18, follower 5.03, bias 0.36 mA. The VP1 branch is 112
       uA of the bias (review bench), because its loop runs one leg at twice the other (finding 30).
   * - 20
     - With gm1 near 81 mS, R_L1 of 115 to 132 ohm leaves src1 54 to 143 mV at ss_cold against the 0.14
       V it needs.
     - B
     - src1's saturation bound checked at both ss corners; R_L1 at most 115 ohm; R_F about 400 ohm.
     - power bench (src1's V_SD) at every corner; review bench (V_SD - V_SDsat); crossings at 1.62 V.
     - R_L1 went to 135 ohm for S11 (finding 24), so src1 sits 7 mV inside triode at ss_hot and 0.23 V
       above V_SDsat at ss_cold (review bench). On the extracted leaves V_SD is 0.17 V at ss_hot. Plan
       bound missed, pending.
   * - 21
     - The noise budget does not close: 4.94 to 5.05 dB at ss_hot and 1.5 GHz, 5.24 dB at ff_hot and
       0.2 GHz.
     - A
     - Budget at both points; stage 2's own noise, flicker and C_D to close the rest; pending with its
       analysis after three recorded attempts.
     - noise bench: each group's term at 0.2, 1 and 1.5 GHz (M1, its flicker, R_F, R_L1, src1 with its
       branch, the rest of each block).
     - Five recorded attempts on revision 1 (design note on the noise figure). Best schematic figure
       5.03 dB at ss_hot; extracted 5.31 dB at ss_hot and 5.03 dB at ff_hot, both at 1.5 GHz, and
       5.35 and 5.06 dB with stage 2's degeneration of finding 53 and C_S3 of finding 54. Pending.
   * - 22
     - src1's noise through the branch mirror, filtered only by C_D, gives a term of 0.33 at ff_hot and
       0.2 GHz.
     - A
     - VP1 low-passed at src1's gate (20 MHz or below) with the pull-up on the gate side; the release
       in the wake budget.
     - noise bench: src1 and its branch as a group at 0.2 GHz; wake bench (VP1 release).
     - 5 kohm into src1's 4 pF gate, an 8 MHz pole. On the schematic the group's term at 0.2 GHz is
       0.006 to 0.018. VP1 settles 75 to 173 ns after ENB_RF falls (extracted); the wake is at most
       348.5 ns.
   * - 23
     - Holding I1 raises stage 1's gain at ss_cold, and M3 then carries more signal than bias, so input
       P1dB is -20.24 dBm.
     - A
     - The branch holds gm1 R_L1 (M1 replica in a constant-gm loop with res_high_po), so I1 falls at
       ss_cold.
     - p1db at ss_cold; review bench (M3's least current).
     - I1 3.19 mA at ss_cold, S21 14.42 dB there. P1dB -19.76 dBm at ss_cold; M3 keeps at least 0.73 mA
       at -20 dBm.
   * - 24
     - Revision 2: the C_D move was credited with 0.19 pF, but the exposed plate meets the substrate;
       with the extracted shunt of about 1.4 pF S11 at ss_cold is near -7.1 dB.
     - A
     - C_D beside the array; R_F 380 ohm; R_L1 135 ohm with XRQL at 160 R_L1.
     - extraction of stage 1; sparam on the extracted leaves at every corner.
     - RFIN 0.58 pF and G1 0.10 pF to other nets after the move (0.77 and 0.11 pF before). S11 -8.25 dB
       at ss_cold and -8.71 dB at ss_hot: the row is met by 0.25 dB, the plan's -9.5 dB is missed
       (pending).
   * - 25
     - NF fails and both revision-2 changes raise it: R_F 380 ohm lowers A1, and the extracted input
       shunt raises M1's term.
     - A
     - None within the power row; pending with its best figure.
     - noise on the extracted leaves at every corner.
     - 5.31 dB at ss_hot and 5.03 dB at ff_hot (extracted), against 5.03 and 4.83 dB on the schematic
       before the change, and 5.35 and 5.06 dB since finding 54. Pending.
   * - 26
     - S21 at slow transistors with low resistors falls to about 10.4 dB, because stage 1's gain rests
       on R_F alone.
     - A
     - None taken: a stage whose gain rises as res_high_po falls is an architecture change. The
       crossing is run and listed.
     - crossings at ss with resistors and capacitors low, 85 C and -40 C, 1.62 V.
     - See section 4.
   * - 27
     - src1 leaves saturation at ff, 85 C, 1.62 V, where the loop asks for the most current, so I1
       settles low and S21 falls.
     - B
     - None taken; the crossing is run and listed.
     - crossing ff, 85 C, 1.62 V.
     - See section 4.
   * - 28
     - Input P1dB has 0.1 dB of margin at ss_cold, with M3's signal current above its bias at -20 dBm.
     - B
     - More degeneration in stage 2 and a wider follower (finding 53), for 0.04 dB of noise figure;
       C_S3 (finding 54) takes back 0.10 dB of the margin.
     - p1db on the schematic and on the extracted leaves; review bench (M3's least current).
     - -19.87 dBm on the schematic and -19.76 dBm extracted at ss_cold; M3 keeps 0.73 mA at -20 dBm, so
       it does not cut off. Not run under mismatch.
   * - 29
     - Plan bounds are exceeded without a new budget, and power has 0.07 mW of margin.
     - B
     - The exceeded plan bounds are listed in the pending list; R_L1 at 135 ohm lowered I1 to 5.17 mA.
     - power bench at tt.
     - 24.72 mW at tt (0.28 mW of margin).
   * - 30
     - The VP1 release is limited by XMQ4's current draining src1's gate: 64 ns at tt and 113 ns at
       ss_cold, against 40 ns in the wake budget.
     - C
     - None taken; the wake row is judged on the whole wake.
     - wake bench: VP1 release time and wake at every corner, extracted.
     - VP1 settles 75 to 173 ns after ENB_RF (slowest at ss_hot); the wake is at most 348.5 ns (ss_hot)
       against 500 ns.
   * - 31
     - The VP1 loop's off devices and its own zero-current state are not named, so its power-down
       current and start-up are unshown.
     - C
     - XMQU pulls vp1_loop to VDD and XMQD pulls vp1_gate to VSS in power-down; the start-up case from
       the zero-current state also holds the VP1 loop at zero.
     - pd bench at ff_hot; startup bench, case b.
     - Power-down current 20.2 nA at ff_hot. Stage 1 reaches 3.19 mA at ss_cold from the held state.

   * - 32
     - The core's VDD reaches stage 2, the follower and the bias over one 2 um met1/met2 rail of about
       17 ohm. With that resistance in the top, active power at tt is 25.78 mW, S21 at ss_hot falls by
       1.15 dB and src1 leaves saturation, because src1 taps the rail near the pin and its VP1 replica
       at the far end. Capacitance-only extraction shows none of it.
     - A
     - Supply network on met5: VDD, a feed for the bias block and VSS as bands under stage 1's device
       row, a VDD strap and a widened VSS band over the right-hand blocks, met4 columns and via stacks
       to every block's rails. src1's source and the bias block, which holds the VP1 replica, take one
       tap over src1. The core is extracted with resistance in its own configuration.
     - ``signoff/chivra_core.toml`` (parasitics rc): power at tt, S21 over the band at ss_cold, ss_hot,
       ff_hot and tt_lv_hot, S11 over the band at ss_cold, ss_hot and ff_hot, S21 at 1 GHz, drops
       printed at every corner.
     - Power at tt 24.61 mW. S21 least 12.14 dB (ff_hot and tt_lv_hot). S11 -8.04 dB at ss_cold. At ff_hot the
       drop from the VDD pin to the blocks' rails is 3.3 to 6.2 mV and
       src1's source sits 1.3 mV from its replica's.
   * - 33
     - The model turns each block's supply current on with its gain's delay, but the currents rise
       earlier, so the 1% duty average power is low by 6 to 23% (187 against about 217 uW at tt). The
       wake constants come from the whole circuit's wake run, not from block benches.
     - A
     - Each block's gain wake and supply current come from its own wake bench, beside the bias cell
       and its real neighbours, and the current's delay and time constant are fitted to keep its
       charge over the window.
     - model bench: energy per wake from the model against the whole circuit's integrated supply
       current over 800 ns after EN (row ``model_wake_energy``, at most 5%).
     - Error 0.078% at tt and 0.24% at worst (ff_hot); 16.76 against 16.74 nJ at tt. Average power at
       1% duty 217.0 uW at tt (model).
   * - 34
     - The noise row at ss_hot: 4.75 dB on the schematic, 5.31 dB on the extracted leaves, and raising
       the hot-corner currents costs src1's saturation, input P1dB and the power row at tt.
     - A
     - None within the specification's input capacitor, power row and 1.62 V supply: the row is out of
       reach and names three records in the design notes. Work must not raise it.
     - noise on the extracted leaves at every corner; the hot-current runs of record 3 on copies.
     - 5.35 dB at ss_hot and 5.06 dB at ff_hot, 0.03 dB above the best kept design's, for the
       input P1dB and the core's S21 (findings 53 and 54). src1 30% wider: 5.13 dB at ss_hot, input P1dB -20.31 dBm at ss_cold, 26.54 mW at tt;
       0.023 to 0.024 dB per percent of stage 1 current. Printed as unmet.
   * - 35
     - The least lead of 12 cycles is 375 ns at 32 MHz but 240 ns at the 50 MHz of the sign-off, so
       rx_valid can rise before the LNA settles at ss_hot (348.5 ns).
     - A
     - The least lead is a time, 383.35 ns (the worst extracted wake-up with 10% to spare), taken in
       cycles of each clock: 13 at 32 MHz, 20 at 50 MHz.
     - logic testbench at both clocks; burst at 50 MHz at ss_hot (row ``function_50mhz``).
     - 0 failed of 2,323,050 checks over both clocks. At 50 MHz and ss_hot rx_valid opens 400 ns after
       EN with 14.87 dB of tone gain. The worst wake-up stays 348.5 ns (ss_hot).
   * - 36
     - Listen mode at -20 dBm: stage 1 drives stage 2 as hard as in the normal mode, so the listen
       input P1dB is about -22.5 dBm at tt and -23.5 dBm at ss_cold.
     - A
     - Listen P1dB target -24 dBm; the mode is for weak signals.
     - p1db in listen mode at tt and ss_cold.
     - Not run: the listen mode is not built yet (pending).
   * - 37
     - Supply metal over the Cin array adds 68 to 115 aF/um2 on G1; a strap across it takes S11 at
       ss_cold past -8 dB, and the rows on power and S21 would not show it.
     - A
     - No supply metal over the array; the bands stop 1.28 um below its plates. The core's
       configuration holds S11 at three corners and prints the noise figure at ss_hot.
     - ``signoff/chivra_core.toml``: S11 over the band at ss_cold, ss_hot and ff_hot.
     - S11 -8.04 dB at ss_cold, -8.24 dB at ss_hot. The remaining loss against the leaves comes
       from M2's gate access and the devices' contacts, not from metal over the array (design note on
       the core extracted with resistance). Noise figure at ss_hot 6.66 dB on this core (stretch).
   * - 38
     - Listen S21 at ff_hot has no corner margin against a 9 dB target.
     - B
     - Target 8.5 dB; stage 2 may run nearer 60% within 18 mW.
     - sparam in listen mode at every corner.
     - Not run: the listen mode is not built yet (pending).
   * - 39
     - CI time: listen rows and the RC core add about 80 CPU minutes against 81, about 37 minutes on 8
       cores.
     - B
     - Long listen transients at tt and the limiting corner only; RC power from a converged operating
       point.
     - CI wall time recorded in the README.
     - 27 minutes 27 seconds on 8 cores at db4ff98 (9 minutes 11 seconds at e9b9d43, 19 minutes 3
       seconds at 671b379, 20 minutes 50 seconds and 124 CPU minutes at 49cdba4) with the RC core at
       five corners and without the listen mode; the core's configuration runs beside the others
       because its extraction runs on one core (16.5 minutes at db4ff98, 1.9 minutes at e9b9d43,
       13.2 minutes at 671b379).
   * - 40
     - The views leave out LP, and no check of an analog configuration reads the Liberty or the
       Verilog.
     - C
     - LP in every view; LEF and Liberty committed and held by ``[[rebuilt]]``; a test compares each
       view's pins with the top's ports.
     - rebuilt check of the core's configuration; ``tests/test_views.py``.
     - The LEF (five pins, supply pins on met5) passes the lef and rebuilt checks and its pin test. LP,
       the Liberty and the Verilog views wait for the listen mode and are pending.
   * - 53
     - p1db took its -30 dBm level, 0.09 dB compressed at ss_cold, as small-signal, and passed
       -20.15 dBm as -19.94 dBm.
     - A
     - -40 dBm reference; R_S3 34, R_L2 98 ohm; M5 400 um.
     - p1db on schematic and leaves.
     - -19.82, -19.68 dBm (ss_cold) before finding 54, -19.87 and -19.76 dBm with it.
   * - 54
     - Core with resistance: S21 11.96 dB at 1.5 GHz at tt, 1.62 V, 85 C, a corner that no
       configuration ran.
     - A
     - C_S3, 0.46 pF across R_S3; the core's S21 row at tt_lv_hot.
     - core bench, tt_lv_hot.
     - 12.14 dB.
   * - 55
     - At ff, 1.62 V, 85 C the core with resistance may read about 11.8 dB at 1.5 GHz, which C_S3's
       lift cannot cover.
     - A
     - None in this change; the crossing is listed on the leaves and waits for the redraw of
       architecture section 14.
     - core bench at ff_hot with VDD 1.62 V; sparam at crossing ff_hot_lv on the leaves.
     - 10.49 dB on the core (11.61 dB at 1 GHz); 11.10 dB on the leaves (11.02 dB before), listed.
   * - 56
     - gm3 R_S3 C_S3 exceeds Cgs3, so G3's input resistance is negative (about -36 ohm at 1.5 GHz), inside
       stage 1's loop, where K and Delta cannot see it.
     - B
     - C_S3 kept at 0.46 pF; a pulse at the input checks that the ringing decays.
     - 10 mV, 20 ps pulse on the leaves at ff_cold and ff, -40 C, 1.98 V, RC high, before and after.
     - D2 rings down below 0.3 uV rms within 0.75 ns in both designs; 9.1 against 7.1 uV rms from 0.5 to
       0.75 ns at the high-gain crossing.
   * - 57
     - At ff, -40 C, 1.98 V with RC high, the input P1dB already misses -20 dBm, and C_S3 lowers it.
     - A
     - Stays listed; the loss is recorded and kept under a tenth of a dB.
     - p1db at crossing ff_cold_rchigh on the leaves.
     - -21.24 dBm (-21.14 dBm before), listed.
   * - 58
     - The input P1dB margin at ss_cold shrinks, since stage 2's gain at 1 GHz rises with no more current.
     - C
     - Accepted and recorded.
     - p1db on schematic and leaves at ss_cold and ss_hot.
     - Schematic -19.87 and -19.65 dBm, leaves -19.76 and -19.57 dBm (ss_cold, ss_hot).
   * - 59
     - A bottom plate tied to M3's source band at several points would parallel the S3 wiring and move
       the current that the VB2 replica sets.
     - C
     - The plate joins R_S3's head alone.
     - power on the core with resistance at tt.
     - 24.61 mW, as before.
   * - 60
     - The plate over M3 could block the supply stacks or M3's gate stack.
     - C
     - The plate keeps 1.2 um from G3's stack and its top plate reaches R_S3's VSS head below the core's
       stack there.
     - DRC and LVS of stage 2 and the top; drops on the core at ff_hot.
     - Both pass; drops to the blocks' rails 3.3 to 6.2 mV at ff_hot, as before.
   * - 61
     - The listen mode was not run with C_S3.
     - C
     - Run its rows when the listen mode is built.
     - sparam and p1db in listen mode.
     - Not run: the listen mode is not built yet (pending).
   * - 62
     - Stage 2's block model must carry C_S3.
     - C
     - The model's block benches instantiate the cells, so the fit takes C_S3 in.
     - model bench, model_s21 row.
     - 0.012 dB at worst (ff_cold) against 0.5 dB.

3. Device margins
=================

The following table gives the review bench's figures on the schematic at the
five corners (``make review``, run of 2026-12-22 at commit 001ee45). The margins are taken at
D1's lowest point over the last 20 ns of a -20 dBm, 1 GHz tone, and the least
currents over the same window.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - gm1 (mS)
     - 76.2
     - 64.8
     - 60.2
     - 91.4
     - 98.6
   * - gm1 R_L1
     - 10.55
     - 10.39
     - 9.25
     - 11.14
     - 11.52
   * - M1 cgg (fF)
     - 574
     - 557
     - 585
     - 577
     - 596
   * - I1 (mA)
     - 5.17
     - 4.51
     - 3.19
     - 7.63
     - 5.18
   * - VP1 branch (uA)
     - 112
     - 102
     - 71
     - 166
     - 111
   * - src1 V_SD - V_SDsat (V)
     - 0.179
     - -0.007
     - 0.228
     - 0.119
     - 0.491
   * - M1 V_DS - V_DSsat at D1's trough (V)
     - 0.179
     - 0.187
     - 0.244
     - 0.115
     - 0.204
   * - M2 V_DS - V_DSsat at D1's trough (V)
     - 0.133
     - 0.047
     - 0.157
     - 0.144
     - 0.212
   * - M3 least drain current (mA)
     - 0.84
     - 0.79
     - 0.73
     - 1.22
     - 0.97
   * - M5 least drain current (mA)
     - 1.58
     - 1.16
     - 1.15
     - 2.53
     - 1.87

4. Crossings
============

The benches sparam, noise, loop, power, pd, startup, p1db and wake were run
once outside CI at six corners where the specification's ranges cross, on the
extracted leaves (``make crossings``, run of 2026-12-22 at commit 001ee45, 10
minutes 39 seconds on 8 cores). The corners are defined in
``benches/crossings.toml``. The table below is the output of ``python3 -m chivra.crossings`` after that run, with
the stretch rows and the rows bound to one corner left out.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ff_hot_lv
     - ss_cold_hv
     - ff_cold_lv
     - ss_hot_rclow
     - ss_cold_rclow
     - ff_cold_rchigh
   * - s21
     - at least 12 dB
     - 11.1 (missed)
     - 16.22 (met)
     - 13.06 (met)
     - 12.62 (met)
     - 13.32 (met)
     - 15.78 (met)
   * - nf
     - at most 5 dB
     - 5.703 (missed)
     - 3.507 (met)
     - 4.023 (met)
     - 5.299 (missed)
     - 3.922 (met)
     - 3.369 (met)
   * - s11
     - at most -8 dB
     - -9.231 (met)
     - -10.42 (met)
     - -9.937 (met)
     - -11.59 (met)
     - -11.48 (met)
     - -9.445 (met)
   * - ip1db
     - at least -20 dBm
     - -16.53 (met)
     - -19.94 (met)
     - -18.07 (met)
     - -17.72 (met)
     - -17.86 (met)
     - -21.24 (missed)
   * - wake
     - at most 500 ns
     - 225.5 (met)
     - 301.5 (met)
     - 213.5 (met)
     - 243.5 (met)
     - 222.5 (met)
     - 294.5 (met)
   * - stability_k
     - at least 1
     - 455.6 (met)
     - 332 (met)
     - 342.9 (met)
     - 553 (met)
     - 462.5 (met)
     - 254.8 (met)
   * - stability_delta
     - at most 1
     - 0.812 (met)
     - 0.8108 (met)
     - 0.7857 (met)
     - 0.8076 (met)
     - 0.7969 (met)
     - 0.8114 (met)
   * - stability_pm
     - at least 45 deg
     - 75.76 (met)
     - 65.37 (met)
     - 74.97 (met)
     - 68.34 (met)
     - 69.73 (met)
     - 70.21 (met)
   * - startup
     - at least 10 uA
     - 47.06 (met)
     - 25.4 (met)
     - 33.63 (met)
     - 49.93 (met)
     - 35.59 (met)
     - 24.19 (met)
   * - startup_stage1
     - at least 2 mA
     - 5.908 (met)
     - 4.099 (met)
     - 3.807 (met)
     - 5.857 (met)
     - 4.388 (met)
     - 3.814 (met)
   * - i_pd_corners
     - at most 1 uA
     - 0.01503 (met)
     - 0.0003241 (met)
     - 0.004675 (met)
     - 0.00569 (met)
     - 0.002233 (met)
     - 0.000412 (met)

Three corners miss a row and are listed in the pending list, since their mend
needs a stage whose gain does not rest on res_high_po alone:

- ff_hot_lv (ff, 85 C, 1.62 V): S21 11.10 dB and NF 5.70 dB, and S21 10.49 dB
  on the core extracted with resistance. The VP1 loop asks for 7.6 mA there,
  and src1 runs out of headroom at 1.62 V, so I1 and gm1 fall while R_F is at
  its low corner.
- ss_hot_rclow: NF 5.30 dB, as at ss_hot.
- ff_cold_rchigh: input P1dB -21.24 dBm, because high resistors and cold fast
  devices raise the gain to 16.4 dB.
