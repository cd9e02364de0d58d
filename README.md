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
             VDD -- hdr1 -- R_DC --+-- VDD1 (C_D)
                                   R_L1
  RFIN --||--+--[ RF ]-------------+ D1 --||-- G3 -- M3/R_S3 + M4 -- D2 -- M5 --+-- RFOUT
        Cin  |                     |      C_c   |     stage 2     R_L2    |     |
             +-- M1 -- M2 (VCAS1) -+           R_B2 (VB2)               hdr3   M6 (VTAIL)
                 stage 1
  EN ---> chivra_bias: EN buffer, constant-gm core and start-up, VCAS1 VCAS2 VB2 VTAIL,
          delayed enable ENB_RF, pull-downs on every bias line in power-down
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

Every figure of every bench at all five corners is printed by
`python3 -m chivra.figures` after a sign-off run, and the limits that stay
unmet are listed with their reasons in `signoff/pending`.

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
