# Chivra

Chivra is a duty-cycled wideband low-noise amplifier, delivered as hard IP on
SKY130 (sky130A). It gives at least 12 dB of gain from 0.1 to 1.5 GHz between
50 ohm ports and wakes from power-down in under 500 ns, for a receiver that
listens in short bursts. The input is matched without inductors by a
res_high_po feedback resistor around a cascode common-source stage, which also
self-biases that stage. A degenerated cascode second stage and an NMOS
source follower drive the 50 ohm output, and a constant-gm bias block with a
delayed enable sequences the wake.

## 1. Block diagram

The signal path runs left to right. EN reaches the RF stages only through the
bias block, which releases stage 1's current source and the follower's header
(ENB_RF low) after the bias has settled.

```
         +----------------------+     +----------------------+     +----------------------+
 RFIN -->| chivra_stage1        |-D1->| chivra_stage2        |-D2->| chivra_buffer        |--> RFOUT
         | Cin, M1 + cascode M2 |     | C_c, R_B2, M3 + R_S3 |     | header hdr3,         |
         | RF feedback, R_L1,   |     | cascode M4, R_L2     |     | follower M5,         |
         | src1 + C_D           |     |                      |     | tail M6 + R_S6       |
         +----------------------+     +----------------------+     +----------------------+
            ^ VP1   ^ VCAS1                ^ VB2    ^ VCAS2             ^ VTAIL   ^ ENB_RF
            |       |                      |        |                   |         |
 EN ----> chivra_bias: EN buffer, constant-gm core and start-up, V_GS/R reference,
          VP1 loop on M1 replicas, replica branches, delayed enable (RC and Schmitt),
          power-down switches
```

Stage 1's current comes from src1, a pmos source that is also its power-down
header. Its gate VP1 is set by a constant-gm loop on replicas of M1 in the bias
block, so gm1 R_L1, and with it the input match and stage 1's gain, holds over
corners while the current rises where the mobility falls.

The following table lists the cells, one file each in `cells/`, and their
drawn areas (`CELL.area_um2` from the LVS of `signoff run signoff/chivra_core.toml`).

| Cell | Ports | Contents | Area (um2) |
|---|---|---|---|
| chivra_stage1 | RFIN D1 VCAS1 VP1 VDD VSS | 80 pF MIM input coupling (55 units), M1, cascode M2, RF, R_L1, src1, 57 pF MOS decap C_D | 57,876 |
| chivra_stage2 | D1 D2 VB2 VCAS2 VDD VSS | 3 pF MIM coupling C_c, R_B2, M3 with R_S3, cascode M4, R_L2 | 3,052 |
| chivra_buffer | D2 RFOUT VTAIL ENB_RF VDD VSS | follower M5, drain header hdr3, tail M6 with R_S6 | 3,498 |
| chivra_bias | EN ENB_RF VP1 VCAS1 VCAS2 VB2 VTAIL VDD VSS | EN buffer, constant-gm core with start-up, V_GS/R reference, VP1 loop with its filter and release switch, replica branches, RC and Schmitt delayed enable, pull-downs | 8,595 |
| chivra | RFIN RFOUT EN VDD VSS | the four cells and their wiring | 79,155 |

The core layout below is drawn by `layout/chivra_layout.py` and pictured by
`layout/picture.py` from the built GDS.

![Chivra core layout](doc/images/core_layout.png)

## 2. Results

The following table gives the main figures of `signoff run
signoff/chivra.toml --release` of 2026-12-21 on 8 cores (19 minutes 13
seconds). Every leaf is drawn and simulated from its extracted netlist
(capacitance only, fingers merged), with the top's wiring from
`cells/chivra.spice`. Worst corner means the worst of tt, ss_hot, ss_cold,
ff_hot and ff_cold. The rows on the whole core, extracted with resistance so
that its supply network and top-level wiring are judged, come from `signoff
run signoff/chivra_core.toml` of the same day at tt, ss_hot, ss_cold and
ff_hot. Every band is swept in 25 MHz steps with both ends included. The
datasheet (`doc/datasheet.rst`) gives the same figures with their least and
greatest values, the typical curves, the block budget and the supply
network.

| Row | Limit | tt | Worst corner | Source | Status |
|---|---|---|---|---|---|
| S21, least over 0.1 to 1.5 GHz | at least 12 dB | 14.07 dB | 12.51 dB (ff_hot) | extracted leaves | met |
| Noise figure, greatest over 0.2 to 1.5 GHz | at most 5 dB | 4.40 dB | 5.32 dB (ss_hot), 5.03 dB (ff_hot) | extracted leaves | out of reach, printed as unmet |
| S11, greatest over 0.1 to 1.5 GHz | at most -8 dB | -10.22 dB | -8.14 dB (ss_cold) | extracted leaves | met |
| Input 1 dB compression at 1 GHz | at least -20 dBm | -18.67 dBm | -19.82 dBm (ss_cold) | extracted leaves | met |
| Active power, EN high | at most 25 mW at tt | 24.72 mW | | extracted leaves | met |
| Power-down supply current | at most 2 uA at ff_hot | 0.002 uA | 0.020 uA (ff_hot) | extracted leaves | met |
| Wake-up to within 1 dB, -40 dBm tone | at most 500 ns | 260.5 ns | 348.5 ns (ss_hot) | extracted leaves | met |
| Burst tone gain in the rx_valid window, EN from chivra_duty under d_cosim, 32 MHz | at least 12 dB | 14.63 dB | 13.01 dB (ff_hot) | extracted leaves | met |
| Burst tone gain at 50 MHz, at ss_hot (project row) | at least 12 dB | | 14.77 dB (ss_hot) | extracted leaves | met |
| Rollett K, least over 10 MHz to 20 GHz | at least 1 | 457 | 321 (ff_cold) | extracted leaves | met |
| Rollett abs(Delta), greatest | at most 1 | 0.804 | 0.818 (ss_hot) | extracted leaves | met |
| Stage 1 loop phase margin, input open | at least 45 deg | 69.2 deg | 66.7 deg (ss_hot) | extracted leaves | met |
| Reference current after start-up, least of three cases | at least 10 uA | 35.4 uA | 23.3 uA (ss_cold) | extracted leaves | met |
| Stage 1 current after start-up, least of three cases | at least 2 mA | 5.17 mA | 3.19 mA (ss_cold) | extracted leaves | met |
| S21, 20 mismatch samples at tt | at least 12 dB | 13.41 dB (worst sample) | | extracted leaves | met |
| Model against circuit, abs S21 error at 1 GHz | at most 0.5 dB | 0.009 dB | 0.030 dB (ss_hot) | model and extracted leaves | met |
| Model against circuit, energy per wake over 800 ns (project row) | at most 5% | 0.09% | 0.17% (ff_hot) | model and extracted leaves | met |
| Controller testbench at 32 and 50 MHz: failed checks, checks made | 0, at least 100 | 0 of 2,323,050 | | RTL in Icarus | met |
| Controller reset test: unknown outputs | 0 | 0 | | RTL in Icarus | met |
| Controller flow on sky130hd at 50 MHz: violations, worst slack slow and fast (5% derate) | 0, at least 0 ns | 0, 0.208 ns, 0.283 ns | | routed netlist | met |
| Noise figure at tt (stretch) | at most 3.5 dB | 4.40 dB | | extracted leaves | missed |
| S11 at every corner (stretch) | at most -10 dB | -10.22 dB | -8.14 dB (ss_cold) | extracted leaves | missed |
| Active power, EN high, operating point (project row) | at most 25 mW at tt | 24.61 mW | | core with resistance | met |
| S21, least over 0.1 to 1.5 GHz, at ss_cold, ss_hot and ff_hot (project row) | at least 12 dB | | 12.06 dB (ff_hot) | core with resistance | met |
| S11, greatest over 0.1 to 1.5 GHz, at ss_cold, ss_hot and ff_hot (project row) | at most -8 dB | | -7.99 dB (ss_cold) | core with resistance | missed by 0.01 dB, pending |
| S21 at 1 GHz (project row) | at least 12 dB | 14.57 dB | 12.95 dB (ff_hot) | core with resistance | met |
| Noise figure at ss_hot (project stretch row) | at most 5 dB | | 6.66 dB (ss_hot) | core with resistance | missed |

The noise figure row is out of reach: the specification's 80 pF input
capacitor, the power row at tt and the 1.62 V supply leave no room for the
current that would close it, and the three records that the locked row names
are in `doc/notes/` (design notes on the noise figure records). It is printed
as unmet with its best figures, and work on the core must not raise it. The
band's 1.5 GHz end, now swept exactly, adds 0.004 dB at the hot corners and
the 0.2 GHz end 0.05 dB at ff_cold against the last release.

The supply network holds the drop from the VDD pin to every block's rail at
ff_hot to 3.3 to 6.2 mV, and src1's source within 1.3 mV of its VP1
replica's (core with resistance, the same run). On that core S11 at ss_cold
misses -8 dB by 0.01 dB and the noise figure at ss_hot reads 6.66 dB, because
the resistance of M2's and M1's gate access and of the devices' own contacts
is not seen by capacitance-only extraction (design note on the core
extracted with resistance).

The model gives an average power of 217 uW at tt (306 uW at ff_hot) at a 1%
duty cycle, with each block's supply current fitted in its own wake bench,
and a noise figure at 1 GHz within 0.002 dB of the circuit's (model bench,
same run). The core measures 521 by 152 um (chivra.area_um2 = 79,155 um2,
against the plan's 0.08 mm2). The controller places 542 logic cells (61
flip-flops) in a 116 um square on sky130hd and is not part of the drawn core.

The release run ended with SIGNOFF OPEN, with the noise figure row alone
standing, as out of reach. The planted faults were caught in the same runs:
the start-up injector left open (startup row), rx_valid one cycle early
(5,205 failed checks over both clocks), the stage 1 cascode wired to VCAS2 in
the top (model error 0.39 to 2.23 dB, over 0.5 dB at four corners) and, in
the core's configuration, VB2 and VCAS2 swapped in the top layout (LVS). The
limits that stay unmet are listed with their reasons in `signoff/pending`,
and the design review (`doc/design_review.rst`) gives the device margins and
the crossings of the specification's ranges.

### 2.1 Every bench figure

The following tables are the output of `python3 -m chivra.figures` after the
same runs, pasted here unedited: the whole circuit on the extracted leaves,
then the core extracted with resistance. Each bench prints its figures as
`name = number` in the unit that its name ends with. `f_*` are each group's
terms of the noise factor F-1 at 0.2, 1 and 1.5 GHz; on the extracted leaves
the devices are renumbered, so only whole blocks are grouped (the
schematic's device groups are in the design notes). The startup figures a,
b and c are its three cases. The model's figures are its cascade at 1 GHz
(`*_model_*`), the whole circuit that it is held to (`*_circuit_*`), each
block's gain and noise figure in place, each block's wake delay and time
constant, and each block's supply current delay and time constant
(`i_delay_*`, `i_tau_*`). The logic and flow benches run once, with no
corner, and burst_50m and core_noise at ss_hot alone. In the core's table
`drop_rail_*` is read at each block's well ties (stage 2 at R_L2's head),
`drop_vdd_*` and `rise_vss_*` at its devices' terminals.

| bench | figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| sparam | s21_min_db | 14.07 | 13.93 | 14.4 | 12.51 | 14.88 |
| sparam | s11_max_db | -10.22 | -8.587 | -8.143 | -10.62 | -11.85 |
| sparam | s21_1g_db | 14.63 | 14.7 | 15.12 | 13.02 | 15.24 |
| sparam | s11_1g_db | -14.73 | -12.84 | -11.94 | -14.66 | -15.5 |
| sparam | s22_max_db | -5.241 | -6.058 | -4.843 | -5.272 | -3.515 |
| sparam | rin_1g_ohm | 52.2 | 60.68 | 60.52 | 46.72 | 42.38 |
| sparam | rin_1g5_ohm | 46.13 | 50.48 | 48.23 | 41.26 | 39.52 |
| sparam | k_min | 457.1 | 586.7 | 505.5 | 433.7 | 321.1 |
| sparam | delta_max | 0.8043 | 0.8178 | 0.8055 | 0.7998 | 0.7673 |
| sparam | i_total_ma | 13.74 | 12.32 | 11.14 | 17.18 | 14.85 |
| sparam | stage2_gain_1g_db | 2.356 | 2.219 | 2.935 | 1.579 | 2.518 |
| sparam | d2_pole_ghz | 5.635 | 4.741 | 5.319 | 6.322 | 7.514 |
| sparam | follower_gain_1g_db | -3.674 | -4.182 | -3.702 | -3.594 | -2.657 |
| noise | nf_max_db | 4.399 | 5.317 | 4.02 | 5.03 | 3.517 |
| noise | nf_peak_ghz | 1.5 | 1.5 | 1.5 | 1.5 | 0.2 |
| noise | nf_1g_db | 4.021 | 4.813 | 3.618 | 4.653 | 3.016 |
| noise | nf_min_db | 3.888 | 4.575 | 3.473 | 4.524 | 2.976 |
| noise | f_stage1_other_0g2 | 1.157 | 1.461 | 1.018 | 1.349 | 0.8405 |
| noise | f_stage2_other_0g2 | 0.3841 | 0.4324 | 0.2973 | 0.5737 | 0.3193 |
| noise | f_buffer_other_0g2 | 0.07325 | 0.07598 | 0.04997 | 0.1246 | 0.05713 |
| noise | f_bias_other_0g2 | 0.01603 | 0.0101 | 0.009986 | 0.03719 | 0.03055 |
| noise | f_other_0g2 | 0 | 0 | 0 | 0 | 0 |
| noise | f_stage1_other_1g | 1.125 | 1.537 | 0.9933 | 1.319 | 0.7255 |
| noise | f_stage2_other_1g | 0.3454 | 0.4227 | 0.2716 | 0.508 | 0.2468 |
| noise | f_buffer_other_1g | 0.05173 | 0.06725 | 0.03466 | 0.08928 | 0.02878 |
| noise | f_bias_other_1g | 0.001467 | 0.001356 | 0.0009909 | 0.002689 | 0.001605 |
| noise | f_other_1g | 0 | 0 | 0 | 0 | 0 |
| noise | f_stage1_other_1g5 | 1.319 | 1.84 | 1.178 | 1.537 | 0.824 |
| noise | f_stage2_other_1g5 | 0.3745 | 0.478 | 0.3036 | 0.546 | 0.2553 |
| noise | f_buffer_other_1g5 | 0.05851 | 0.08293 | 0.04081 | 0.099 | 0.0289 |
| noise | f_bias_other_1g5 | 0.001388 | 0.001386 | 0.0009943 | 0.002264 | 0.00133 |
| noise | f_other_1g5 | 0 | 0 | 0 | 0 | 0 |
| loop | pm_deg | 69.17 | 66.68 | 69.31 | 73.04 | 71.02 |
| loop | loop_unity_ghz | 1.224 | 1.105 | 1.058 | 1.284 | 1.457 |
| loop | loop_gain_low_db | 30.17 | 24.37 | 31.81 | 26.75 | 30.59 |
| loop | rf_ohm | 379 | 438.3 | 419.8 | 334.5 | 320.4 |
| p1db | ip1db_dbm | -18.67 | -19.6 | -19.82 | -16.79 | -18.34 |
| p1db | gain_small_db | 14.55 | 14.61 | 15.02 | 12.96 | 15.18 |
| p1db | gain_last_db | 3.855 | 2.659 | 2.541 | 4.259 | 4.829 |
| power | p_active_mw | 24.72 | 19.96 | 18.05 | 34.01 | 29.39 |
| power | i_active_ma | 13.74 | 12.32 | 11.14 | 17.18 | 14.85 |
| power | i_stage1_ma | 5.169 | 4.507 | 3.194 | 7.63 | 5.185 |
| power | i_stage2_ma | 3.184 | 2.954 | 3.087 | 3.414 | 3.636 |
| power | i_buffer_ma | 5.024 | 4.53 | 4.584 | 5.658 | 5.645 |
| power | i_bias_ma | 0.3594 | 0.3297 | 0.275 | 0.4738 | 0.3801 |
| power | vgs1_v | 0.7429 | 0.7253 | 0.7842 | 0.7222 | 0.7518 |
| power | vds1_v | 0.321 | 0.3499 | 0.3603 | 0.2826 | 0.3119 |
| power | vsd_src1_v | 0.3415 | 0.1714 | 0.3449 | 0.328 | 0.6228 |
| power | vsg_src1_v | 1.045 | 0.971 | 1.152 | 0.9578 | 1.122 |
| pd | i_pd_ua | 0.001803 | 0.005706 | 0.002235 | 0.02016 | 0.001128 |
| pd | i_pd_window_ua | 0.00084 | 0.003423 | -1.593e-05 | 0.02016 | 0.0003506 |
| pd | i_pd_late_ua | 0.001803 | 0.005706 | 0.002235 | 0.01973 | 0.001128 |
| pd | i_pd_op_ua | 0.0002914 | 0.002181 | 5.509e-05 | 0.01892 | 0.0001069 |
| wake | t_wake_ns | 260.5 | 348.5 | 316.5 | 219.5 | 199.5 |
| wake | t_wake_pd_ns | 253.5 | 348.5 | 314.5 | 209.5 | 194.5 |
| wake | t_wake_gap_ns | 260.5 | 343.5 | 316.5 | 219.5 | 199.5 |
| wake | t_enb_rf_ns | 124.3 | 163.1 | 166.3 | 92.56 | 95.61 |
| wake | t_enb_rf_gap_ns | 124.3 | 163 | 168.2 | 92.55 | 95.6 |
| wake | t_vp1_release_ns | 113.5 | 172.5 | 99.58 | 117.2 | 74.82 |
| wake | v_rfout_release_v | -0.02712 | -0.0237 | 0.3661 | 0.1367 | 0.4655 |
| wake | wake_gain_db | 14.62 | 14.69 | 15.1 | 13.01 | 15.23 |
| startup | iref_ua | 35.36 | 32.97 | 23.3 | 50.19 | 36.78 |
| startup | i1_ma | 5.169 | 4.507 | 3.194 | 7.63 | 5.185 |
| startup | iref_a_ua | 35.36 | 32.97 | 23.3 | 50.19 | 36.78 |
| startup | i1_a_ma | 5.169 | 4.507 | 3.194 | 7.63 | 5.185 |
| startup | iref_b_ua | 35.36 | 32.97 | 23.3 | 50.19 | 36.78 |
| startup | i1_b_ma | 5.169 | 4.507 | 3.194 | 7.63 | 5.185 |
| startup | iref_c_ua | 35.36 | 32.97 | 23.3 | 50.19 | 36.78 |
| startup | i1_c_ma | 5.169 | 4.507 | 3.194 | 7.63 | 5.185 |
| burst | gain_db | 14.63 | 14.73 | 15.11 | 13.01 | 15.24 |
| burst | valid_step_db | 0.04401 | 0.1504 | -0.009829 | 0.0157 | 0.003739 |
| burst | lead_ns | 406.2 | 406.2 | 406.2 | 406.2 | 406.2 |
| burst | off_gain_db | -81.64 | -81.71 | -81.82 | -81.47 | -81.9 |
| burst_50m | gain_db | - | 14.77 | - | - | - |
| burst_50m | valid_step_db | - | 0.3012 | - | - | - |
| burst_50m | lead_ns | - | 400 | - | - | - |
| burst_50m | off_gain_db | - | -81.72 | - | - | - |
| model | s21_err_db | 0.008776 | 0.02966 | 0.006402 | 0.01074 | 0.01155 |
| model | s21_model_db | 14.63 | 14.73 | 15.12 | 13.03 | 15.25 |
| model | s21_circuit_db | 14.63 | 14.7 | 15.12 | 13.02 | 15.24 |
| model | nf_model_db | 4.021 | 4.813 | 3.619 | 4.652 | 3.018 |
| model | nf_circuit_db | 4.021 | 4.813 | 3.618 | 4.653 | 3.016 |
| model | iip3_model_dbm | -9.186 | -10.09 | -10.4 | -7.941 | -9.177 |
| model | p1db_model_dbm | -18.82 | -19.72 | -20.04 | -17.58 | -18.81 |
| model | fit_error_max_db | 0.2278 | 0.512 | 0.1864 | 0.2669 | 0.1983 |
| model | gain_stage1_db | 15.37 | 15.45 | 14.56 | 14.88 | 15.79 |
| model | nf_stage1_db | 3.275 | 4.045 | 2.996 | 3.656 | 2.371 |
| model | gain_stage2_db | 2.356 | 2.219 | 2.935 | 1.578 | 2.518 |
| model | nf_stage2_db | 4.767 | 5.491 | 3.792 | 5.774 | 3.939 |
| model | gain_buffer_db | -3.672 | -4.18 | -3.7 | -3.592 | -2.656 |
| model | nf_buffer_db | 1.74 | 2.138 | 1.259 | 2.188 | 1.124 |
| model | tau_stage1_ns | 15.17 | 14 | 20.84 | 24.66 | 16.8 |
| model | delay_stage1_ns | 250 | 345.8 | 288.1 | 189.3 | 180.2 |
| model | tau_stage2_ns | 39 | 3.966 | 45.67 | 23.54 | 26.09 |
| model | delay_stage2_ns | 66.67 | 327.5 | 103.4 | 94.86 | 84.92 |
| model | tau_buffer_ns | 2.151 | 7.25 | 80.44 | 0.07268 | 1.198 |
| model | delay_buffer_ns | 240.8 | 327 | 108.7 | 92.08 | 97.15 |
| model | tau_bias_ns | 31.62 | 51.42 | 26.01 | 37.2 | 19.78 |
| model | delay_bias_ns | 138.4 | 182.8 | 186 | 104.2 | 107.3 |
| model | i_tau_stage1_ns | 9.035 | 6.242 | 20.06 | 14.7 | 15.57 |
| model | i_delay_stage1_ns | 222.8 | 307.7 | 257.2 | 179.9 | 158.3 |
| model | i_tau_stage2_ns | 0 | 0 | 0 | 0 | 0 |
| model | i_delay_stage2_ns | 33.47 | 10.59 | 126.6 | 78.79 | 85.02 |
| model | i_tau_buffer_ns | 0 | 0 | 0 | 0 | 0 |
| model | i_delay_buffer_ns | 71.95 | 163.5 | 253.7 | 0 | 98.5 |
| model | i_tau_bias_ns | 5.411 | 9.378 | 20.91 | 0 | 0 |
| model | i_delay_bias_ns | 0 | 0 | 0 | 0 | 0 |
| model | p_burst_1pct_uw | 217.3 | 164.4 | 140.9 | 305.5 | 259 |
| model | e_wake_nj | 21.73 | 16.43 | 14.09 | 30.54 | 25.9 |
| model | t_wake_model_ns | 284.2 | 377 | 348 | 244.4 | 218.3 |
| model | e_wake_model_nj | 16.78 | 12.44 | 10.48 | 23.74 | 20.02 |
| model | e_wake_circuit_nj | 16.77 | 12.43 | 10.48 | 23.78 | 20.02 |
| model | e_wake_err_pct | 0.0866 | 0.03211 | 0.02221 | 0.1713 | 0.003462 |
| logic | failures | 0 | - | - | - | - |
| logic | checks | 2.323e+06 | - | - | - | - |
| logic | unknown_outputs | 0 | - | - | - | - |
| flow | route_violations | 0 | - | - | - | - |
| flow | slack_slow_ns | 0.208 | - | - | - | - |
| flow | slack_fast_ns | 0.283 | - | - | - | - |

| bench | figure | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|---|
| core | p_active_mw | 24.61 | 19.64 | 17.74 | 34.04 |
| core | i_total_ma | 13.67 | 12.12 | 10.95 | 17.19 |
| core | s21_min_db | 13.64 | 13.16 | 13.73 | 12.06 |
| core | s11_max_db | -10.8 | -8.186 | -7.99 | -12.39 |
| core | s21_1g_db | 14.57 | 14.4 | 14.91 | 12.95 |
| core | s11_1g_db | -16.66 | -12.51 | -11.97 | -18.79 |
| core | s22_max_db | -5.757 | -6.593 | -5.367 | -5.776 |
| core | rin_1g_ohm | 63.02 | 74.23 | 74.68 | 56.4 |
| core | rin_1g5_ohm | 62.01 | 64.44 | 62.22 | 55.65 |
| core | drop_rail_bias_mv | 4.449 | 3.964 | 3.083 | 6.195 |
| core | drop_rail_buffer_mv | 4.609 | 4.167 | 4.25 | 5.152 |
| core | drop_rail_stage1_mv | 2.256 | 1.938 | 1.393 | 3.314 |
| core | drop_rail_stage2_mv | 5.337 | 4.847 | 4.965 | 5.926 |
| core | drop_vdd_bias_mv | 6.096 | 5.406 | 4.185 | 8.555 |
| core | drop_vdd_buffer_mv | 12.11 | 11.37 | 11.53 | 13.28 |
| core | drop_vdd_stage1_mv | 3.726 | 3.193 | 2.287 | 5.484 |
| core | drop_vdd_stage2_mv | 5.337 | 4.847 | 4.965 | 5.926 |
| core | rise_vss_bias_mv | 7.567 | 6.909 | 5.165 | 10.6 |
| core | rise_vss_buffer_mv | 6.269 | 5.632 | 5.694 | 7.095 |
| core | rise_vss_stage1_mv | 1.969 | 1.69 | 1.221 | 2.887 |
| core | rise_vss_stage2_mv | 3.769 | 3.434 | 3.519 | 4.175 |
| core | src1_replica_mv | 1.057 | 1.042 | 0.9001 | 1.324 |
| core | src1_replica_abs_mv | 1.057 | 1.042 | 0.9001 | 1.324 |
| core_noise | nf_max_db | - | 6.66 | - | - |
| core_noise | nf_1g_db | - | 6.003 | - | - |

## 3. Use

The project needs ngspice 45 (with d_cosim and its Icarus interface), Magic,
netgen, KLayout, Icarus Verilog, Verilator, Yosys, OpenROAD-flow-scripts under
`$FLOW_HOME`, the sky130A PDK under `$PDK_ROOT`, Python 3.11 with the pinned
packages of `requirements.txt` (numpy, scipy and scikit-rf for the model,
matplotlib for the datasheet curves), GNU make and the `signoff` command. `signoff` is the project's sign-off tool and
its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failing item is on the pending list.

From a fresh clone, the whole circuit runs at typical with every bench, on
the extracted leaves that `make netlists` builds first, by

    make typical

and the tests pass with

    make test

Both first install the pinned packages of `requirements.txt` (`make
packages`), so that they need no other set-up on a machine with the tools
above. `make test` builds the gm/ID and fT tables, the GDS, the extracted
netlists, the core's LEF and the controller's simulation images for d_cosim,
runs pytest, then `signoff run` whole on each configuration in `signoff/`
(the core's configuration, whose extraction with resistance takes 12 to 14
minutes on one core, beside the others), and prints the pending list and
every bench figure. After a sign-off run, `make datasheet` regenerates
the datasheet's tables and curves from it. CI runs `.ci/run`, which checks
for the tools and calls `make test`. The whole of `.ci/run` on a fresh clone
with an empty HOME took 20 minutes 50 seconds of wall time on 8 cores (run of
2026-12-21 at commit 49cdba4, 124 CPU minutes). In it `signoff run
signoff/chivra.toml` reported 16 minutes for its benches and 2.4 minutes for
its three planted faults, and `signoff run signoff/chivra_core.toml`, beside
it, 14 minutes for its extraction with resistance and 18 minutes for its
benches.

Two runs stay outside CI and are recorded in the design review: `make review`
(device margins on the schematic at every corner) and `make crossings` (the
benches at six corners where the specification's ranges cross).

## 4. Contents

The following table lists where each part lives.

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, with the reasons for each size |
| `layout/` | the core's gdstk layout script with its supply network, the finger merge for extracted netlists, the layout picture |
| `views/` | the core's LEF abstract (`chivra.lef`, generated by `views/lef.py` with Magic from the built GDS and held equal to the rebuilt one) |
| `rtl/` | the duty-cycle controller `chivra_duty.sv`, its self-checking testbench and reset test in `rtl/tb/` |
| `flow/` | the controller's stock OpenROAD flow on sky130hd (`flow/run.sh`) with its configuration and constraints |
| `benches/` | plain ngspice decks, one per bench, the model's block benches in `benches/model/`, the controller's settings for the burst bench, and the crossing corners |
| `chivra/` | Python package: gm/ID and fT tables (`gmid`), model headers (`kit`), figure extraction (`measure`, `benches`), supply drops of the core extracted with resistance (`supply`), view pins (`views`), noise shares (`noise_budget`), the block model (`model`) and its command bench (`model_bench`), the controller's bench runner (`logic`), results tables (`figures`, `crossings`), datasheet tables and curves (`datasheet`, `plots`) |
| `tests/` | pytest tests of the measurement code, the model, the logic runner and the flow report reader; inputs written for them are in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations (the whole circuit, each drawn cell, the core), the copy of the locked limits, and the pending list |
| `doc/` | datasheet (`doc/datasheet.rst`, with its generated tables in `doc/datasheet/`), controller datasheet, design review table, design notes, curves and layout picture |
