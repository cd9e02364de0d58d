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
