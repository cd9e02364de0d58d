# Noise figure record 1: the first plan, stage 1 biased by resistors

## 1. Design

In the first plan stage 1 was self-biased. Its current was set by (VDD - V_GS1)/(R_hdr + R_DC + R_L1), so it followed the supply and the res_high_po corner. At ss_hot, with 1.62 V and the resistors 14% high, it fell to 3.6 mA and gm1 to 50 mS. The kit's nfet_01v8 drain noise is 1.5 to 2 times 4kTgm, against gamma = 1 in the plan's budget, so M1's term of the noise factor alone was 0.88 at tt and 1.4 at ss_hot (design note "Noise figure at the hot corners"). M1 had been sized at 560 um for the lowest noise that the 1.2 pF shunt bound allows, and a longer channel raises the noise in this model (design note "chivra_stage1: M1 noise above its budget").

The row asks for a noise figure of at most 5 dB from 0.2 to 1.5 GHz at every corner, on the extracted leaves.

## 2. Runs

Every figure below is nf_max_db, the greatest noise figure over 0.2 to 1.5 GHz, from the noise bench on the schematic. The command was `signoff sim signoff/chivra.toml noise --corner C` for C in tt, ss_hot and ff_hot. The design notes give no date for the individual runs. The table of attempts entered the project's history in the commit of 2026-12-20 named "Noise trade in stage 1, project rows for every corner, design review, pending list and README". No extracted layout existed in this plan, so no figure here comes from the leaves.

## 3. Attempts

The following table gives each attempt, its figures in dB and what it cost elsewhere, as the design note "Noise figure at the hot corners" records them.

| Attempt | Change                                          | tt   | ss_hot | ff_hot | Cost elsewhere                                 |
|---------|-------------------------------------------------|------|--------|--------|------------------------------------------------|
| 0       | first whole circuit                             | 4.94 | 5.90   | 6.15   | none, the starting point                       |
| 1       | 5 kohm RC filters on VCAS1 and VTAIL            | 4.66 | 5.80   | 5.53   | wake at ss_cold from 188 to 226 ns             |
| 2       | M1 720 um, R_F 400 ohm                          | 4.25 | 5.53   | 5.04   | S11 at ss_hot -8.91 dB, rejected               |
| 3       | M1 640 um, R_F 420 ohm, R_L2 120 ohm, M2 240 um | 4.30 | 5.52   | 5.13   | S11 at ss_hot -8.95 dB, rejected               |
| 4       | as 3 with R_F 395 ohm (kept)                    | 4.42 | 5.63   | 5.28   | S11 at ss_hot -9.57 dB, S21 at ff_hot 13.05 dB |

### 3.1 Attempt 0

The first run of the whole circuit peaked at the low end of the band. At tt it read 4.94 dB at 0.2 GHz against 4.43 dB at 1 GHz. The device budget at 0.2 GHz showed the VCAS1 branch (its mirror and the M2 replica's resistor, 9% of the output noise at ff_hot) and the VTAIL replica (4%) reaching the gates of M2 and M6 through decaps that roll off only near 100 MHz (design note "Bias noise at the low end of the band").

### 3.2 Attempt 1

Both bias lines were routed through 5 kohm of res_high_po from their replica into the decap (VCAS1 2 pF, VTAIL 2 pF plus M6's gate), which puts the poles at 9 to 16 MHz. The worst figure fell to 4.66 dB at tt and 5.53 dB at ff_hot, and to 5.80 dB at ss_hot. The RC added about 40 ns to the wake at ss_cold (188 to 226 ns), which stayed inside the wake budget.

### 3.3 Attempts 2 and 3

Attempt 2 set M1 to 720 um and R_F to 400 ohm, and gave the lowest ff_hot figure of the plan (5.04 dB). Attempt 3 set M1 to 640 um, R_F to 420 ohm, R_L2 to 120 ohm and M2 to 240 um, and gave the lowest ss_hot figure (5.52 dB). Both were rejected because S11 at ss_hot rose to -8.91 dB and -8.95 dB. A higher R_F or gm1 R_L1 raises the real part of the input at 1.5 GHz at ss_hot, where the loop gain has already fallen, and S11 follows.

### 3.4 Attempt 4

Attempt 3 with R_F lowered to 395 ohm brought S11 at ss_hot back to -9.57 dB and was kept. It read 4.42 dB at tt, 5.63 dB at ss_hot and 5.28 dB at ff_hot, and S21 at ff_hot was 13.05 dB.

## 4. Result

The row stayed missed at ss_hot and ff_hot in every attempt. Halving M1's term at ss_hot needs gm1 near 100 mS there, about 7 mA. With the resistor bias that is about 9.5 mA at tt and 32 mW in all. With stage 1's current held constant over corners (a pmos source from the bias block in place of R_DC) it is about 28 mW. Both exceed the 25 mW power row. The second changes the architecture, so it was sent through the design review before any design work. Revision 1 is that design, and its attempts are recorded in "Noise figure record 2: revision 1, bias-defined stage 1".
