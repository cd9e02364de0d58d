# Noise figure record 3: hot-corner currents on the extracted leaves

## 1. Design

The drawn design misses the noise row at ss_hot (5.31 dB) and ff_hot (5.03 dB), both at 1.5 GHz, where M1's channel noise dominates F - 1. This attempt raises the currents that set the hot-corner noise, one change at a time, on the extracted leaves:

- src1 (XSRC1 in chivra_stage1, 1600 um in 160 fingers of 10 um) wider by about 8% and by about 30%, for more stage 1 current and gm1.
- The VB2 and VTAIL reference legs (XMB2V and XMTV in chivra_bias, 20.28 um in 4 fingers) wider by about 20%. These are the legs into which the V_GS/R reference is mirrored for the stage 2 and tail replicas, so stage 2 and the follower carry more current.

None of these changes is kept in the cells. The cells and the layout script of the project still hold src1 at 1600 um, C_D at 1800 um and both legs at 20.28 um.

## 2. Runs

Every run was made on 2026-12-21 (03:25 to 04:09 UTC) on a copy of the committed tree (commit 3915d54) outside the project (the tree without its build folder, with the built kit headers, gm/ID tables, RTL, GDS, extracted and merged netlists copied in). Each bench was run from the copy's root as `signoff sim signoff/chivra.toml BENCH --corner C --out build/nfrec/CHANGE/BENCH_C`, one bench at one corner, at most two at once.

Every figure is from the extracted leaves (capacitance only, fingers merged), except the margin V_SD - V_SDsat of src1. That comes from the review bench on the schematic (`--schematic`), because its device probes need the schematic's names. The C-only extraction leaves the operating point unchanged, and the review bench's I1 agrees with the power bench's on the extracted leaves in all five printed digits for every change.

The unchanged design was run the same way on the same copy, and it reproduces the release run of 2026-12-20 in every figure compared (noise 4.395, 5.312 and 5.026 dB, power 24.72 mW at tt, input P1dB -19.60 and -19.82 dBm).

### 2.1 Route to the changed netlists

`signoff sim` refuses a merged netlist whose device was widened by hand while the schematic is unchanged. With src1 edited to 1730 um in the copy's merged netlist alone, the power bench at tt stopped with "build/merged/chivra_stage1.spice is not an extraction of this cell: XSRC1 is pfet_01v8 W=1600 L=0.25 in the schematic and W=1730 L=0.25 in the layout". With the schematic edited to match and the GDS left as drawn, the same netlist was accepted at tt, because `signoff sim` compares the given netlist with the schematic and extracts the layout for its capacitance only. A full sign-off would then fail LVS, so no figure in this record comes from that route.

Each change was instead drawn. The copy's schematic (cells) and layout script were changed, and `make netlists` rebuilt the GDS, extracted every leaf and merged the fingers. LVS of the changed leaf matched in that build, and `signoff run signoff/chivra_stage1.toml --only drc` (or `signoff/chivra_bias.toml` for the legs) passed on the changed leaf. After the last change the copy was rebuilt from the project's own cells, and its merged netlists were again identical to the project's.

### 2.2 Changes as drawn

The following table gives each change as drawn in the copy.

| Change    | Device         | Before                | After                           | Also changed                                                   |
|-----------|----------------|-----------------------|---------------------------------|----------------------------------------------------------------|
| src1 +8%  | XSRC1          | 1600 um, 160 fingers  | 1730 um, 173 fingers (+8.1%)    | C_D row 48 to 46 fingers, XCD 1800 to 1780 um (-1.1%)          |
| src1 +30% | XSRC1          | 1600 um, 160 fingers  | 2080 um, 208 fingers (+30.0%)   | C_D row 48 to 42 fingers, XCD 1800 to 1740 um (-3.3%)          |
| legs +20% | XMB2V and XMTV | 20.28 um, 4 x 5.07 um | 24.34 um, 4 x 6.085 um (+20.0%) | pmos row of chivra_bias 0.085 um taller, its VDD rail moved up |

src1 grows to the left, towards the C_D row beside it. The row had 2.19 um of room, so it gave up the fingers above to keep the 2 um gap that the layout script checks. The strips of C_D beside the Cin array were left as drawn. The source and drain areas of the changed devices were scaled in the schematic.

## 3. Results

### 3.1 Noise figure

The following table gives nf_max_db from the noise bench (extracted leaves), in dB, with stage 1's current from the power bench. The figure peaks at 1.5 GHz in every run.

| Change    | tt    | ss_hot | ff_hot | I1 at tt (mA)  | I1 at ss_hot (mA) |
|-----------|-------|--------|--------|----------------|-------------------|
| unchanged | 4.395 | 5.312  | 5.026  | 5.169          | 4.507             |
| src1 +8%  | 4.276 | 5.241  | 4.931  | 5.479 (+6.0%)  | 4.641 (+3.0%)     |
| src1 +30% | 4.048 | 5.134  | 4.782  | 6.177 (+19.5%) | 4.853 (+7.7%)     |
| legs +20% | 4.354 | 5.268  | 4.967  | 5.169          | 4.507             |

At ss_hot the noise figure falls by 0.024 dB per percent of stage 1 current with src1 +8% and by 0.023 dB per percent with src1 +30%. The legs leave I1 alone and raise the stage 2 current by 14.1% and the follower's by 13.1% at ss_hot (14.2% and 13.7% at tt), which lowers stage 2's term at 1.5 GHz from 0.478 to 0.456 and the follower's from 0.083 to 0.071. No change brings ss_hot to 5 dB. All three bring ff_hot under it.

### 3.2 Cost elsewhere

The following table gives src1's margin at ss_hot, the input P1dB at the slow corners and the active power at tt. V_SD is from the power bench on the extracted leaves and V_SD - V_SDsat from the review bench on the schematic.

| Change    | src1 V_SD at ss_hot (V) | V_SD - V_SDsat at ss_hot (mV) | P1dB at ss_hot (dBm) | P1dB at ss_cold (dBm) | Power at tt (mW) |
|-----------|-------------------------|-------------------------------|----------------------|-----------------------|------------------|
| unchanged | 0.171                   | -7                            | -19.60               | -19.82                | 24.72            |
| src1 +8%  | 0.148                   | -31                           | -19.68               | -19.97                | 25.28            |
| src1 +30% | 0.110                   | -68                           | -19.81               | -20.31                | 26.54            |
| legs +20% | 0.171                   | -7                            | -19.53               | -19.71                | 26.81            |

Every change breaks the 25 mW row at tt. src1 is already 7 mV out of saturation at ss_hot in the unchanged design, and a wider src1 takes it further out, so 30% more width gives 7.7% more current at ss_hot against 19.5% at tt. The higher gm1 raises the gain (S21 least at ss_cold from 14.41 to 14.76 and 15.50 dB), and the input P1dB at ss_cold falls with it, below the -20 dBm row for src1 +30%. The legs raise the P1dB slightly, with more current in stage 2 and the follower.

The following table gives the other figures that were run for these changes, from the extracted leaves.

| Change    | S11 at ss_hot (dB) | S11 at ss_cold (dB) | Wake at ss_hot (ns) | Power at ff_hot (mW) |
|-----------|--------------------|---------------------|---------------------|----------------------|
| unchanged | -8.62              | -8.17               | 348.5               | 34.01                |
| src1 +8%  | -8.84              | -8.66               | not run             | not run              |
| src1 +30% | -9.19              | -9.89               | 378.5               | 36.19                |
| legs +20% | -8.63              | -8.18               | not run             | not run              |

S11 improves with gm1. The wake stays inside 500 ns at ss_hot with src1 +30%, although VP1 takes 217 ns to release against 173 ns, with 30% more gate on VP1. The wake was not run for the smaller src1 change, nor for the legs, which do not load VP1.

## 4. Result

No change reaches 5 dB at ss_hot. If the measured rate of 0.023 to 0.024 dB per percent holds, the remaining 0.31 dB needs 13 to 14% more stage 1 current at ss_hot. src1 cannot supply it from its present headroom. src1 +8% spends 0.56 mW at tt for 0.07 dB at ss_hot, and src1 +30% spends 1.82 mW for 0.18 dB. Both the src1 changes and the wider legs take the active power at tt past 25 mW before the ss_hot figure moves by 0.2 dB. The row stays on the pending list with the drawn design's 5.31 dB at ss_hot and 5.03 dB at ff_hot.
