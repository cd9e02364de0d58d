# Noise figure record 2: revision 1, bias-defined stage 1

## 1. Design

Revision 1 replaced the resistor bias of stage 1 by src1, a pmos current source that is also the stage's power-down header. Its gate VP1 comes from a constant-gm loop on replicas of M1 in the bias block, so gm1 R_L1 holds over corners and the current rises where the mobility falls. The row asks for a noise figure of at most 5 dB from 0.2 to 1.5 GHz at every corner, on the extracted leaves.

## 2. Runs

Two sources of figures are recorded here:

- Attempts R1-0 to R1-4 are from the noise bench on the schematic, before any layout, with `signoff sim signoff/chivra.toml noise --corner C` for C in tt, ss_hot and ff_hot. The design notes give no date for the individual runs. The table entered the project's history in the commit of 2026-12-20 named "Bias-defined stage 1, drawn and extracted core, crossings and review of revision 2".
- The drawn design is from the release run of 2026-12-20, `signoff run signoff/chivra.toml --release`, on the extracted leaves (capacitance only, fingers merged), as given in the project overview "Chivra", section 2 "Results".

Every figure is nf_max_db, the greatest noise figure over 0.2 to 1.5 GHz. In every run below it peaks at 1.5 GHz.

## 3. Attempts on the schematic

The following table gives each attempt, its figures in dB and what it cost elsewhere, as the design note "Noise figure at the hot corners" (section "Revision 1: bias-defined stage 1") records them.

| Attempt | Change                                                                                        | tt   | ss_hot | ff_hot | Cost elsewhere                                           |
|---------|-----------------------------------------------------------------------------------------------|------|--------|--------|----------------------------------------------------------|
| R1-0    | src1 and the VP1 loop (K = 4), M1 960 um, R_L1 115 ohm, R_F 400 ohm                           | 4.58 | 5.58   | 5.17   | S11 -7.6 dB at ss_hot and -6.7 dB at ss_cold             |
| R1-1    | stage 2 for noise (R_S3 22 ohm, M3 300 um, R_L2 78 ohm, C_c 3 pF), loop K = 16                | 4.33 | 5.25   | 5.00   | S11 -7.2 dB at ss_hot, S21 12.15 dB at ff_hot            |
| R1-2    | M1 800 um, tail 4.4 mA                                                                        | 4.28 | 5.18   | 4.97   | input P1dB -20.8 dBm at ss_cold, S11 -7.65 dB at ss_cold |
| R1-3    | R_L1 125 ohm with src1 1600 um, R_S3 30 ohm, R_L2 91 ohm, tail 5 mA, replicas at half current | 4.28 | 5.11   | 4.95   | src1 22 mV above saturation at ss_hot                    |
| R1-4    | R_S6 20 ohm under the tail, VP1 loop at twice the current for the wake (kept)                 | 4.21 | 5.03   | 4.83   | active power 24.93 mW at tt                              |

### 3.1 R1-0 and the input match

M1 at 960 um gave 80 mS at 5.1 mA, but S11 missed -8 dB at ss_hot and ss_cold with its worst point at 1.5 GHz. There the input looked like 89 ohm in parallel with 1.2 pF at ss_hot. M1's 0.69 pF with the 0.52 pF bottom plate of Cin exceeds the 1.2 pF shunt bound, and the loop gain of stage 1 falls above 1 GHz (design note "chivra_stage1: input match at 1.5 GHz with the bias-defined current").

### 3.2 R1-1 and R1-2, stage 2 and the tail

Halving R_S3 to 22 ohm, with M3 wider and R_L2 lower, took stage 2's term at ss_hot and 1.5 GHz from 0.69 to 0.46. With the tail cut to 4.4 mA in R1-2, to pay for a larger I1, the input P1dB fell to -20.4 dBm at ss_hot and -20.8 dBm at ss_cold (design note "chivra_stage2: compression after the noise change"). M1 at 800 um (0.58 pF at tt) eased the shunt at the input.

### 3.3 R1-3, headroom

With M1 at 800 um, R_L1 at 125 ohm raised gm1 R_L1 at the same gm1 and brought S11 to -10.1 dB at tt and -8.26 dB at ss_cold on the schematic. R_S3 went back to 30 ohm and the tail to 5 mA to recover the input P1dB. The cost was src1's headroom, 22 mV above its saturation voltage at ss_hot against the plan's 50 mV. Widening src1 from 1600 to 2000 um did not move that margin, because the device is in moderate inversion, so src1 stayed at 1600 um.

### 3.4 R1-4, the kept schematic

R_S6 of 20 ohm under M6 lowered the tail's noise, and the VP1 loop ran at twice its current for the wake. The input P1dB was -19.72 dBm at ss_hot and -19.88 dBm at ss_cold on the schematic, and the active power 24.93 mW at tt. At ss_hot and 1.5 GHz the terms of F - 1 were M1 1.2 (its flicker part 0.05), stage 2 0.45, R_F 0.25, the follower 0.11, R_L1 0.10 and the rest of stage 1 0.06, so F - 1 was 2.19. M1's term grows from 0.86 at 0.2 GHz to 1.2 at 1.5 GHz, because the 1.1 pF shunt at the input turns its drain noise into an input current as well. The loop holds gm1 R_L1, so gm1 falls with the resistors at ss (67 mS). Closing the last 0.03 dB needed about 2% more gm1 at ss_hot or 10% less shunt capacitance at the input, and neither fitted inside the power and match rows.

## 4. The drawn leaves

The first drawn stage 1 put C_D under the Cin array. Extraction gave 0.77 pF on RFIN and 0.11 pF on G1, and S11 on the extracted stage 1 fell to -6.6 dB at ss_cold. C_D now sits beside the array and in the device row, which leaves 0.58 pF on RFIN and 0.10 pF on G1, and the core grew from 0.069 to 0.079 mm2. R_F went to 380 ohm and R_L1 to 135 ohm (with XRQL at 160 x R_L1) to bring R_in down at the slow corners (design note "chivra_stage1: input match at 1.5 GHz with the bias-defined current").

The following table gives the noise row of the drawn design next to R1-4, in dB.

| Design                   | Source           | Run                        | tt   | ss_hot | ff_hot |
|--------------------------|------------------|----------------------------|------|--------|--------|
| R1-4                     | schematic        | `signoff sim`, noise bench | 4.21 | 5.03   | 4.83   |
| drawn, R_F 380, R_L1 135 | extracted leaves | release run of 2026-12-20  | 4.40 | 5.31   | 5.03   |

The bench figure at tt is 4.395 dB, which the results table of the project overview gives as 4.39 dB. The 0.28 dB lost at ss_hot comes from the lower R_F and higher R_L1 that S11 at ss_cold needed once the extracted input capacitance was known, and from that capacitance itself.

The following table gives what the drawn design holds in the other rows, from the same release run on the extracted leaves.

| Row                               | Figure                                      | Limit                                      |
|-----------------------------------|---------------------------------------------|--------------------------------------------|
| S11, greatest over 0.1 to 1.5 GHz | -8.17 dB at ss_cold                         | at most -8 dB                              |
| Input P1dB at 1 GHz               | -19.60 dBm at ss_hot, -19.82 dBm at ss_cold | at least -20 dBm                           |
| Active power at tt                | 24.72 mW                                    | at most 25 mW                              |
| src1 V_SD at ss_hot (power bench) | 0.171 V                                     | no row (the plan asks 50 mV above V_SDsat) |

src1 is at the edge of saturation at ss_hot in the drawn design. The row stays on the pending list with 5.31 dB at ss_hot and 5.03 dB at ff_hot. The attempt to raise the hot-corner currents of the drawn leaves is recorded in "Noise figure record 3: hot-corner currents on the extracted leaves".
