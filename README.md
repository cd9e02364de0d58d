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
         | RF feedback, R_L1,   |     | || C_S3, cascode M4, |     | follower M5,         |
         | src1 + C_D           |     | R_L2                 |     | tail M6 + R_S6       |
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
| chivra_stage2 | D1 D2 VB2 VCAS2 VDD VSS | 3 pF MIM coupling C_c, R_B2, M3 with R_S3 and its 0.46 pF MIM bypass C_S3, cascode M4, R_L2 | 3,073 |
| chivra_buffer | D2 RFOUT VTAIL ENB_RF VDD VSS | follower M5, drain header hdr3, tail M6 with R_S6 | 3,498 |
| chivra_bias | EN ENB_RF VP1 VCAS1 VCAS2 VB2 VTAIL VDD VSS | EN buffer, constant-gm core with start-up, V_GS/R reference, VP1 loop with its filter and release switch, replica branches, RC and Schmitt delayed enable, pull-downs | 8,595 |
| chivra | RFIN RFOUT EN VDD VSS | the four cells and their wiring | 79,230 |

The core layout below is drawn with gdstk by one script a cell in `layout/`,
written to GDS by `layout/chivra_layout.py` and pictured by
`layout/picture.py` from the built GDS.

![Chivra core layout](doc/images/core_layout.png)

## 2. Results

The following table gives the main figures of `signoff run
signoff/chivra.toml --release` of 2026-12-22 at commit 001ee45 on 8 cores
(16 minutes 49 seconds, beside other runs). Every leaf is drawn and simulated
from its extracted netlist (capacitance only, fingers merged), with the top's
wiring from `cells/chivra.spice`. Worst corner means the worst of tt, ss_hot,
ss_cold, ff_hot and ff_cold. The input compression point is also judged on
the schematic, the source that the specification states for it, by `signoff
run signoff/chivra_schematic.toml` of the same day. The rows on the whole
core, extracted with resistance so that its supply network and top-level
wiring are judged, come from `signoff run signoff/chivra_core.toml` of the
same design at tt, ss_hot, ss_cold, ff_hot and tt_lv_hot (typical
transistors at 1.62 V and 85 C, where the core's S21 at 1.5 GHz is least).
Every band is swept in 25 MHz steps with both ends included. The datasheet (`doc/datasheet.rst`) gives the
same figures with their least and greatest values, the typical curves, the
block budget and the supply network.

| Row | Limit | tt | Worst corner | Source | Status |
|---|---|---|---|---|---|
| S21, least over 0.1 to 1.5 GHz | at least 12 dB | 14.10 dB | 12.59 dB (ff_hot) | extracted leaves | met |
| Noise figure, greatest over 0.2 to 1.5 GHz | at most 5 dB | 4.43 dB | 5.35 dB (ss_hot), 5.06 dB (ff_hot) | extracted leaves | out of reach, printed as unmet |
| S11, greatest over 0.1 to 1.5 GHz | at most -8 dB | -10.33 dB | -8.25 dB (ss_cold) | extracted leaves | met |
| Input 1 dB compression at 1 GHz | at least -20 dBm | -18.48 dBm | -19.76 dBm (ss_cold) | extracted leaves | met |
| Input 1 dB compression at 1 GHz (project row) | at least -20 dBm | -18.52 dBm | -19.87 dBm (ss_cold) | schematic | met |
| Active power, EN high | at most 25 mW at tt | 24.72 mW | | extracted leaves | met |
| Power-down supply current | at most 2 uA at ff_hot | 0.003 uA | 0.020 uA (ff_hot) | extracted leaves | met |
| Wake-up to within 1 dB, -40 dBm tone | at most 500 ns | 261.5 ns | 348.5 ns (ss_hot) | extracted leaves | met |
| Burst tone gain in the rx_valid window, EN from chivra_duty under d_cosim, 32 MHz | at least 12 dB | 14.69 dB | 13.13 dB (ff_hot) | extracted leaves | met |
| Burst tone gain at 50 MHz, at ss_hot (project row) | at least 12 dB | | 14.87 dB (ss_hot) | extracted leaves | met |
| Rollett K, least over 10 MHz to 20 GHz | at least 1 | 382 | 277 (ff_cold) | extracted leaves | met |
| Rollett abs(Delta), greatest | at most 1 | 0.813 | 0.824 (ss_hot) | extracted leaves | met |
| Stage 1 loop phase margin, input open | at least 45 deg | 69.1 deg | 66.5 deg (ss_hot) | extracted leaves | met |
| Reference current after start-up, least of three cases | at least 10 uA | 35.4 uA | 23.3 uA (ss_cold) | extracted leaves | met |
| Stage 1 current after start-up, least of three cases | at least 2 mA | 5.17 mA | 3.19 mA (ss_cold) | extracted leaves | met |
| S21, 20 mismatch samples at tt | at least 12 dB | 13.59 dB (worst sample) | | extracted leaves | met |
| Model against circuit, abs S21 error at 1 GHz | at most 0.5 dB | 0.012 dB | 0.012 dB (ff_cold) | model and extracted leaves | met |
| Model against circuit, energy per wake over 800 ns (project row) | at most 5% | 0.08% | 0.24% (ff_hot) | model and extracted leaves | met |
| Controller testbench at 32 and 50 MHz: failed checks, checks made | 0, at least 100 | 0 of 2,323,050 | | RTL in Icarus | met |
| Controller reset test: unknown outputs | 0 | 0 | | RTL in Icarus | met |
| Controller flow on sky130hd at 50 MHz: violations, worst slack slow and fast (5% derate) | 0, at least 0 ns | 0, 0.208 ns, 0.283 ns | | routed netlist | met |
| Noise figure at tt (stretch) | at most 3.5 dB | 4.43 dB | | extracted leaves | missed |
| S11 at every corner (stretch) | at most -10 dB | -10.33 dB | -8.25 dB (ss_cold) | extracted leaves | missed |
| Active power, EN high, operating point (project row) | at most 25 mW at tt | 24.61 mW | | core with resistance | met |
| S21, least over 0.1 to 1.5 GHz, at ss_cold, ss_hot, ff_hot and tt at 1.62 V, 85 C (project row) | at least 12 dB | | 12.14 dB (ff_hot, and 12.14 dB at tt, 1.62 V, 85 C) | core with resistance | met |
| S11, greatest over 0.1 to 1.5 GHz, at ss_cold, ss_hot and ff_hot (project row) | at most -8 dB | | -8.04 dB (ss_cold) | core with resistance | met |
| S21 at 1 GHz (project row) | at least 12 dB | 14.66 dB | 13.08 dB (ff_hot) | core with resistance | met |
| Noise figure at ss_hot (project stretch row) | at most 5 dB | | 6.66 dB (ss_hot) | core with resistance | missed |

The noise figure row is out of reach: the specification's 80 pF input
capacitor, the power row at tt and the 1.62 V supply leave no room for the
current that would close it, and the three records that the locked row names
are in `doc/notes/` (design notes on the noise figure records). It is printed
as unmet with its best figures. Stage 2's degeneration with its bypass
capacitor C_S3, which hold the input compression point at ss_cold and the
core's S21 at 1.62 V and 85 C, costs it 0.03 dB at the hot corners against
the best kept design (design notes on the compression reference level and on
the core's S21 at 1.62 V and 85 C).

The mismatch samples draw in the order of the extracted netlist's devices,
so a change that adds or moves a device redraws them. The worst of the 20
samples reads 13.59 dB.

The supply network holds the drop from the VDD pin to every block's rail at
ff_hot to 3.3 to 6.2 mV, and src1's source within 1.3 mV of its VP1
replica's (core with resistance, the same run). On that core the noise
figure at ss_hot reads 6.66 dB and S11 at ss_cold -8.04 dB, 0.04 dB inside
its row, because the resistance of M2's and M1's gate access and of the
devices' own contacts is not seen by capacitance-only extraction (design
note on the core extracted with resistance).

The model gives an average power of 217 uW at tt (305 uW at ff_hot) at a 1%
duty cycle, with each block's supply current fitted in its own wake bench,
and a noise figure at 1 GHz within 0.001 dB of the circuit's (model bench,
same run). The core measures 522 by 152 um (chivra.area_um2 = 79,230 um2,
against the plan's 0.08 mm2). The controller places 542 logic cells (61
flip-flops) in a 116 um square on sky130hd and is not part of the drawn core.

The release run ended with SIGNOFF OPEN, with the noise figure row alone
standing, as out of reach. The planted faults were caught in the same runs:
the start-up injector left open (startup row), rx_valid one cycle early
(5,205 failed checks over both clocks), the stage 1 cascode wired to VCAS2 in
the top (model error 0.42 to 2.23 dB, over 0.5 dB at four corners) and, in
the core's configuration, VB2 and VCAS2 swapped in the top layout (LVS). The
limits that stay unmet are listed with their reasons in `signoff/pending`,
and the design review (`doc/design_review.rst`) gives the device margins and
the crossings of the specification's ranges. Every figure that each bench
printed at each corner is listed in appendix A of the datasheet, which `make
datasheet` generates from the sign-off runs.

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
(the core's configuration, whose extraction with resistance runs on one
core, beside the others), and prints the pending list and every bench
figure. After a sign-off run, `make datasheet` regenerates the datasheet's
tables and curves from it. CI runs `.ci/run`, which checks for the tools and
calls `make test`. The whole of `.ci/run` on a fresh clone with an empty HOME
took 27 minutes 27 seconds of wall time on 8 cores (run of 2026-12-22 at
commit db4ff98). In it `signoff run signoff/chivra.toml` reported 18.1
minutes for its benches and 2.2 minutes for its three planted faults, and
`signoff run signoff/chivra_core.toml`, beside it, 16.5 minutes for its
extraction with resistance and 25.6 minutes for its benches. The same
command took 9 minutes 11 seconds at commit e9b9d43 on 2026-12-21, with 1.9
minutes for that extraction, which took 13.2 minutes at commit 671b379.

Two runs stay outside CI and are recorded in the design review: `make review`
(device margins on the schematic at every corner) and `make crossings` (the
benches at six corners where the specification's ranges cross).

## 4. Contents

The following table lists where each part lives.

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, with the reasons for each size |
| `layout/` | the core's gdstk layout: the shared drawing primitives (`primitives.py`), one script a cell (`chivra_stage1.py`, `chivra_stage2.py`, `chivra_buffer.py`, `chivra_bias.py`, and `chivra_core.py` for the top with its supply network), the entry point that writes the GDS (`chivra_layout.py`), the finger merge for extracted netlists and the layout picture |
| `views/` | the core's LEF abstract (`chivra.lef`, generated by `views/lef.py` with Magic from the built GDS and held equal to the rebuilt one) |
| `rtl/` | the duty-cycle controller `chivra_duty.sv`, its self-checking testbench and reset test in `rtl/tb/` |
| `flow/` | the controller's stock OpenROAD flow on sky130hd (`flow/run.sh`) with its configuration and constraints |
| `benches/` | plain ngspice decks, one per bench, the model's block benches in `benches/model/`, the controller's settings for the burst bench, and the crossing corners |
| `chivra/` | Python package: gm/ID and fT tables (`gmid`), model headers (`kit`), figure extraction (`measure`, `benches`), supply drops of the core extracted with resistance (`supply`), view pins (`views`), noise shares (`noise_budget`), the block model (`model`) and its command bench (`model_bench`), the controller's bench runner (`logic`), results tables (`figures`, `crossings`), datasheet tables and curves (`datasheet`, `plots`) |
| `tests/` | pytest tests of the measurement code, the model, the logic runner and the flow report reader; inputs written for them are in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations (the whole circuit, each drawn cell, the core, the rows on the schematic), the copy of the locked limits, and the pending list |
| `doc/` | datasheet (`doc/datasheet.rst`, with its generated tables in `doc/datasheet/`), controller datasheet, design review table, design notes, curves and layout picture |
