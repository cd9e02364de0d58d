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
bias block, which releases the headers (ENB_RF low) after the bias has settled.

```
         +----------------------+     +----------------------+     +----------------------+
 RFIN -->| chivra_stage1        |-D1->| chivra_stage2        |-D2->| chivra_buffer        |--> RFOUT
         | Cin, M1 + cascode M2 |     | C_c, R_B2, M3 + R_S3 |     | header hdr3,         |
         | RF feedback, R_L1,   |     | cascode M4, R_L2     |     | follower M5, tail M6 |
         | R_DC + C_D, hdr1     |     |                      |     |                      |
         +----------------------+     +----------------------+     +----------------------+
              ^ VCAS1   ^ ENB_RF           ^ VB2    ^ VCAS2             ^ VTAIL   ^ ENB_RF
              |         |                  |        |                   |         |
 EN ----> chivra_bias: EN buffer, constant-gm core and start-up, V_GS/R reference,
          replica branches, delayed enable (RC and Schmitt), power-down pull-downs
```

The following table lists the cells, one file each in `cells/`.

| Cell | Ports | Contents |
|---|---|---|
| chivra_stage1 | RFIN D1 VCAS1 ENB_RF VDD VSS | 80 pF MIM input coupling, M1, cascode M2, RF, split load R_L1 and R_DC with the 57 pF MOS decap C_D, header hdr1 |
| chivra_stage2 | D1 D2 VB2 VCAS2 VDD VSS | 2.2 pF MIM coupling C_c, R_B2, M3 with R_S3, cascode M4, R_L2 |
| chivra_buffer | D2 RFOUT VTAIL ENB_RF VDD VSS | follower M5, drain header hdr3, tail M6 |
| chivra_bias | EN ENB_RF VCAS1 VCAS2 VB2 VTAIL VDD VSS | EN buffer, beta-multiplier core with start-up, V_GS/R reference, replica branches, RC and Schmitt delayed enable, pull-downs |
| chivra | RFIN RFOUT EN VDD VSS | the four cells and estimated wire loads between them |

## 2. Results

The following table gives the main figures of the last whole sign-off run,
`signoff run signoff/chivra.toml` (run of 2026-12-20, 8 cores). Every figure
comes from the schematic with junction areas and estimated wire loads; no
layout is drawn yet. Worst corner means the worst of tt, ss_hot, ss_cold,
ff_hot and ff_cold.

| Row | Limit | tt | Worst corner | Source | Status |
|---|---|---|---|---|---|
| S21, least over 0.1 to 1.5 GHz | at least 12 dB | 14.67 dB | 13.05 dB (ff_hot) | schematic | met |
| Noise figure, greatest over 0.2 to 1.5 GHz | at most 5 dB | 4.43 dB | 5.63 dB (ss_hot) | schematic | missed, pending |
| S11, greatest over 0.1 to 1.5 GHz | at most -8 dB | -13.53 dB | -9.57 dB (ss_hot) | schematic | met |
| Input 1 dB compression at 1 GHz | at least -20 dBm | -18.21 dBm | -19.70 dBm (ss_cold) | schematic | met |
| Active power, EN high | at most 25 mW at tt | 23.89 mW | | schematic | met |
| Power-down supply current | at most 2 uA at ff_hot | 0.002 uA | 0.005 uA (ff_hot) | schematic | met |
| Wake-up to within 1 dB, -40 dBm tone | at most 500 ns | 173.5 ns | 218.5 ns (ss_cold) | schematic | met |
| Burst tone gain, whole circuit | at least 12 dB | 15.11 dB | 13.46 dB (ff_hot) | schematic | met |
| Rollett K, least over 10 MHz to 20 GHz | at least 1 | 427 | 291 (ff_cold) | schematic | met |
| Rollett abs(Delta), greatest | at most 1 | 0.736 | 0.750 (ss_hot) | schematic | met |
| Stage 1 loop phase margin, input open | at least 45 deg | 65.5 deg | 63.3 deg (ss_cold) | schematic | met |
| Reference current after start-up, least of three cases | at least 10 uA | 35.1 uA | 22.4 uA (ss_cold) | schematic | met |
| Stage 1 current after start-up, least of three cases | at least 2 mA | 4.87 mA | 3.42 mA (ss_cold) | schematic | met |
| S21, 20 mismatch samples at tt | at least 12 dB | 14.31 dB (worst sample) | | schematic | met |
| Noise figure at tt (stretch) | at most 3.5 dB | 4.43 dB | | schematic | missed |
| S11 at every corner (stretch) | at most -10 dB | -13.53 dB | -9.57 dB (ss_hot) | schematic | missed |
| Model, controller logic and flow rows | | | | | not built, pending |

### 2.1 Every bench figure

The following table is the output of `python3 -m chivra.figures` after the
same run, pasted here unedited. Each bench prints it as `name = number` in the
unit that its name ends with; `f_*_1g` are each group's terms of the noise
factor F-1 at 1 GHz, and the startup figures a, b and c are its three cases.

| bench | figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| sparam | s21_min_db | 14.67 | 13.73 | 15.53 | 13.05 | 16.43 |
| sparam | s11_max_db | -13.53 | -9.572 | -12.12 | -13.15 | -9.998 |
| sparam | s21_1g_db | 15.12 | 14.42 | 16.05 | 13.46 | 16.65 |
| sparam | s11_1g_db | -18.3 | -13.03 | -16.73 | -17.1 | -15 |
| sparam | s22_max_db | -5.131 | -5.922 | -4.747 | -5.167 | -3.445 |
| sparam | k_min | 426.6 | 570 | 475 | 387.7 | 290.6 |
| sparam | delta_max | 0.7363 | 0.7501 | 0.7405 | 0.7286 | 0.7091 |
| sparam | rin_1g_ohm | 53.36 | 68.32 | 59.04 | 50.18 | 35.94 |
| sparam | rin_1g5_ohm | 53.46 | 64.26 | 59.34 | 48.25 | 37.18 |
| sparam | i_total_ma | 13.27 | 11.26 | 11.13 | 16.06 | 16.02 |
| sparam | m1_cgg_ff | 466.8 | 446.4 | 478.2 | 466.6 | 493.1 |
| sparam | stage2_gain_1g_db | 2.276 | 2.083 | 2.684 | 1.722 | 2.42 |
| sparam | d2_pole_ghz | 4.741 | 3.989 | 4.225 | 5.319 | 5.969 |
| sparam | follower_gain_1g_db | -3.768 | -4.291 | -3.844 | -3.636 | -2.719 |
| noise | nf_max_db | 4.425 | 5.631 | 3.744 | 5.281 | 3.321 |
| noise | nf_1g_db | 4.165 | 5.341 | 3.498 | 4.972 | 2.768 |
| noise | nf_min_db | 4.109 | 5.199 | 3.445 | 4.914 | 2.765 |
| noise | f_m1_1g | 0.8346 | 1.347 | 0.6891 | 0.9976 | 0.4156 |
| noise | f_rf_1g | 0.2496 | 0.2978 | 0.183 | 0.3325 | 0.1877 |
| noise | f_rl1_1g | 0.05045 | 0.08629 | 0.04188 | 0.06369 | 0.01908 |
| noise | f_stage1_other_1g | 0.0188 | 0.03137 | 0.01434 | 0.03349 | 0.01154 |
| noise | f_stage2_1g | 0.3855 | 0.5525 | 0.2666 | 0.5941 | 0.2271 |
| noise | f_buffer_1g | 0.06856 | 0.1046 | 0.04202 | 0.1175 | 0.02897 |
| noise | f_bias_1g | 0.001527 | 0.001542 | 0.0008748 | 0.003208 | 0.001562 |
| noise | f_other_1g | 0 | 0 | 0 | 0 | 0 |
| loop | pm_deg | 65.5 | 65.12 | 63.25 | 70.75 | 64.44 |
| loop | loop_unity_ghz | 1.578 | 1.292 | 1.483 | 1.584 | 2.204 |
| loop | loop_gain_low_db | 22 | 21.28 | 22.39 | 20.71 | 23.86 |
| loop | rf_ohm | 394.9 | 457 | 437.3 | 348.6 | 333.7 |
| p1db | ip1db_dbm | -18.21 | -18.7 | -19.7 | -16.31 | -18.55 |
| p1db | gain_small_db | 15.06 | 14.35 | 15.96 | 13.42 | 16.59 |
| p1db | gain_last_db | 4.191 | 3.164 | 3.368 | 4.68 | 4.978 |
| power | p_active_mw | 23.89 | 18.24 | 18.03 | 31.79 | 31.72 |
| power | i_active_ma | 13.27 | 11.26 | 11.13 | 16.06 | 16.02 |
| power | i_stage1_ma | 4.868 | 3.598 | 3.417 | 6.619 | 6.611 |
| power | i_stage2_ma | 3.011 | 2.788 | 2.831 | 3.352 | 3.372 |
| power | i_buffer_ma | 5.038 | 4.541 | 4.573 | 5.662 | 5.647 |
| power | i_bias_ma | 0.3571 | 0.3302 | 0.3112 | 0.4238 | 0.3892 |
| power | vgs1_v | 0.757 | 0.7263 | 0.8027 | 0.7325 | 0.7833 |
| power | gm1_ms | 69.28 | 51.69 | 61.17 | 77.5 | 113.8 |
| power | vds1_v | 0.2873 | 0.3293 | 0.316 | 0.2574 | 0.2614 |
| power | vdsat1_v | 0.08259 | 0.09118 | 0.0624 | 0.1043 | 0.05927 |
| pd | i_pd_ua | 0.002149 | 0.002019 | 0.0003383 | 0.004772 | 0.0004497 |
| pd | i_pd_window_ua | 0.0006839 | 0.001138 | 0.0003383 | 0.004654 | 0.0004497 |
| pd | i_pd_late_ua | 0.002149 | 0.002019 | 0.0002526 | 0.004656 | 0.0001553 |
| pd | i_pd_op_ua | 0.0001008 | 0.0004959 | 4.758e-05 | 0.004772 | 0.0001059 |
| wake | t_wake_ns | 173.5 | 195.5 | 218.5 | 160.5 | 103.5 |
| wake | t_enb_rf_ns | 111.7 | 147 | 152.8 | 83.32 | 85.83 |
| wake | wake_gain_db | 15.11 | 14.41 | 16.03 | 13.45 | 16.64 |
| startup | iref_ua | 35.06 | 32.46 | 22.38 | 50.57 | 36.7 |
| startup | i1_ma | 4.868 | 3.598 | 3.417 | 6.619 | 6.611 |
| startup | iref_a_ua | 35.06 | 32.46 | 22.38 | 50.57 | 36.7 |
| startup | i1_a_ma | 4.868 | 3.598 | 3.417 | 6.619 | 6.611 |
| startup | iref_b_ua | 35.06 | 32.46 | 22.38 | 50.57 | 36.7 |
| startup | i1_b_ma | 4.868 | 3.598 | 3.417 | 6.619 | 6.611 |
| startup | iref_c_ua | 35.06 | 32.46 | 22.38 | 50.57 | 36.7 |
| startup | i1_c_ma | 4.868 | 3.598 | 3.417 | 6.619 | 6.611 |
| burst | gain_db | 15.11 | 14.42 | 16.04 | 13.46 | 16.64 |
| burst | off_gain_db | -113.4 | -107.6 | -107.6 | -114.4 | -105.9 |

The limits that stay unmet are listed with their reasons in `signoff/pending`.

## 3. Use

The project needs ngspice 45, the sky130A PDK under `$PDK_ROOT`, Python 3.11
with the pinned packages of `requirements.txt`, GNU make and the `signoff`
command. `signoff` is the project's sign-off tool and its last line decides:
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is
on the pending list.

From a fresh clone, the whole circuit runs at typical with every bench by

    make typical

and the tests pass with

    make test

which builds the gm/ID and fT tables, runs pytest on the measurement code,
then `signoff run` whole on each configuration in `signoff/`, and prints the
pending list and every bench figure. CI runs `.ci/run`, which installs the
pinned packages and calls `make test`. The whole sign-off run took
2 minutes 17 seconds of wall time on 8 cores (run of 2026-12-20, 17 CPU minutes).

## 4. Contents

The following table lists where each part lives.

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, with the reasons for each size |
| `benches/` | plain ngspice decks, one per bench |
| `chivra/` | Python package: gm/ID and fT tables (`gmid`), model headers (`kit`), figure extraction (`measure`, `benches`), noise shares (`noise_budget`), results table (`figures`) |
| `tests/` | pytest tests of the measurement code; decks written for them are in `tests/cases/` |
| `signoff/` | sign-off configuration, its copy of the locked limits, and the pending list |
| `doc/` | design review table, controller behaviour, design notes |
