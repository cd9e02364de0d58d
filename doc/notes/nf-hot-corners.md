# Noise figure at the hot corners

The noise row misses 5 dB at ss_hot and ff_hot on the schematic. The kit's
nfet_01v8 drain noise is 1.5 to 2 times 4kTgm, where the plan's budget took
gamma as 1, so M1's term alone is 0.88 at tt and 1.4 at ss_hot. Stage 1's
current is set by (VDD - V_GS1)/(R_hdr + R_DC + R_L1): at ss_hot, with 1.62 V
and the resistors 14% high, it falls to 3.6 mA and gm1 to 50 mS.

The attempts so far, with nf_max_db over 0.2 to 1.5 GHz from the noise bench
(schematic, `signoff sim`):

| Attempt | Change | tt | ss_hot | ff_hot | Other effect |
|---|---|---|---|---|---|
| 0 | first whole circuit | 4.94 | 5.90 | 6.15 | |
| 1 | 5 kohm RC filters on VCAS1 and VTAIL | 4.66 | 5.80 | 5.53 | wake at ss_cold 188 to 226 ns |
| 2 | M1 720 um, R_F 400 ohm | 4.25 | 5.53 | 5.04 | S11 at ss_hot -8.91 dB, rejected |
| 3 | M1 640 um, R_F 420 ohm, R_L2 120 ohm, M2 240 um | 4.30 | 5.52 | 5.13 | S11 at ss_hot -8.95 dB, rejected |
| 4 | as 3 with R_F 395 ohm (kept) | 4.42 | 5.63 | 5.28 | S11 at ss_hot -9.57 dB, S21 at ff_hot 13.05 dB |

A higher R_F or gm1 R_L1 raises the real part of the input at 1.5 GHz at
ss_hot, where the loop gain has already fallen, and S11 follows. Halving M1's
term at ss_hot needs gm1 near 100 mS there, about 7 mA. With the resistor bias
that is about 9.5 mA at tt and 32 mW in all; with stage 1's current held
constant over corners (a PMOS source from the bias block in place of R_DC) it
is about 28 mW. Both exceed the 25 mW row, and the second changes the
architecture, so it goes through the design review before any design work.
The row stays on the pending list with its best figures.

## Revision 1: bias-defined stage 1

Stage 1's current now comes from src1, mirrored from a constant-gm loop on replicas of M1. The attempts below are on that revision, with nf_max_db from the noise bench on the schematic (`signoff sim signoff/chivra.toml noise --corner C`, before any layout) and the band point where it peaks. The terms are each group's share of F - 1 at the peak point, from the same runs.

| Attempt | Change | tt | ss_hot | ff_hot | Peak | Cost elsewhere |
|---|---|---|---|---|---|---|
| R1-0 | src1 and the VP1 loop (K = 4), M1 960 um, R_L1 115 ohm, R_F 400 ohm | 4.58 | 5.58 | 5.17 | 1.5 GHz | S11 -7.6 dB at ss_hot and -6.7 dB at ss_cold |
| R1-1 | stage 2 for noise (R_S3 22 ohm, M3 300 um, R_L2 78 ohm, C_c 3 pF), loop K = 16 | 4.33 | 5.25 | 5.00 | 1.5 GHz | S11 -7.2 dB at ss_hot, S21 12.15 dB at ff_hot |
| R1-2 | M1 800 um, tail 4.4 mA | 4.28 | 5.18 | 4.97 | 1.5 GHz | input P1dB -20.8 dBm at ss_cold, S11 -7.65 dB at ss_cold |
| R1-3 | R_L1 125 ohm with src1 1600 um, R_S3 30 ohm, R_L2 91 ohm, tail 5 mA, replicas at half current | 4.28 | 5.11 | 4.95 | 1.5 GHz | src1 22 mV above saturation at ss_hot |
| R1-4 | R_S6 20 ohm under the tail, VP1 loop at twice the current for the wake (kept) | 4.21 | 5.03 | 4.83 | 1.5 GHz | power 24.93 mW at tt |

At ss_hot and 1.5 GHz the kept design has M1 1.2 (its flicker part 0.05), stage 2 0.45, R_F 0.25, the follower 0.11, R_L1 0.10 and the rest of stage 1 0.06, so F - 1 is 2.19. M1's term grows from 0.86 at 0.2 GHz to 1.2 at 1.5 GHz, because the 1.1 pF shunt at the input turns its drain noise into an input current as well. The loop holds gm1 R_L1, so gm1 falls with the resistors at ss (67 mS), and the 25 mW row leaves no current to raise it: 24.93 mW at tt. The R_F term follows from R_F/R_s and cannot move without losing the match or the gain. Closing the last 0.03 dB needs about 2% more gm1 at ss_hot or 10% less shunt capacitance at the input, and neither fits inside the power and match rows. The row stays on the pending list with 5.03 dB at ss_hot.

On the drawn leaves (capacitance extracted, run of 2026-12-20) the row reads 4.40 dB at tt, 5.31 dB at ss_hot and 5.03 dB at ff_hot, both at 1.5 GHz. The difference to R1-4 comes from R_F at 380 ohm and R_L1 at 135 ohm, which S11 at ss_cold needed once the input's extracted capacitance was known (design note on the input shunt), and from that capacitance itself.
