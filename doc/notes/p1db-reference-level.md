# Input P1dB: the compression reference level

The p1db bench stepped its tone from -30 dBm and the reader took the gain of that first level as the small-signal gain. At ss_cold the gain at -30 dBm is already 0.09 dB below the AC gain, so the 1 dB point was read about 0.2 dB high, and the row passed a circuit that missed it: -19.94 dBm on the schematic at ss_cold with the old deck, -20.15 dBm with a -40 dBm level first. The deck now starts at -40 dBm, steps 0.5 dB from -21 to -17 dBm and runs an AC point at 1 GHz, and the reader refuses a lowest level more than 0.05 dB from the AC gain. The specification states this row on the schematic, so `signoff/chivra_schematic.toml` runs the bench there at the five corners, beside the locked row on the extracted leaves. Before the fix below, the schematic read -20.15 dBm at ss_cold and -19.89 dBm at ss_hot, and the extracted leaves -20.00 and -19.76 dBm.

## Cause

ss_cold has the highest gain of the corners (15.33 dB at 1 GHz on the schematic), mostly in stage 2 and the follower, whose gm rises in the cold. At -20 dBm stage 1 was 0.34 dB down, stage 2 0.41 dB and the follower 0.29 dB, each from its signal current against its bias (M1 at 3.19 mA, M3 down to 0.65 mA, M5 down to 1.14 mA). Supply headroom is not the limit: the same corner at 1.8 V reads -20.07 dBm.

## Runs

Each line is the p1db bench on the schematic at ss_cold with one change to the circuit of that time, by `signoff sim` on copies of the netlist. The other figures are S21 at ff_hot (the lowest, 12.94 dB before) and the noise figure at ss_hot (4.75 dB before), both on the schematic.

| Change | P1dB at ss_cold | Other figures |
|---|---|---|
| none | -20.15 dBm | |
| tail branch +10% | -20.07 dBm | 0.9 mW more at tt, over the power row |
| stage 2 branch +10% | -20.09 dBm | 0.6 mW more at tt |
| M5 400 um | -20.12 dBm | S21 at ff_hot +0.10 dB |
| M6 800 um, or M3 300 um | -20.19 dBm | |
| R_S6 shorter (l 0.29 um) | -20.19 dBm | |
| R_L2 86 ohm | -19.92 dBm | gain 0.51 dB lower at every corner, which S21 at ff_hot cannot give |
| R_S3 34 ohm, R_L2 99 ohm | -19.94 dBm | S21 at ff_hot +0.08 dB, NF +0.04 dB |
| R_S3 34 ohm, R_L2 98 ohm, M5 400 um | -19.82 dBm | S21 at ff_hot +0.03 dB, NF +0.04 dB |
| R_S3 36 ohm, R_L2 102 ohm, M5 400 um | -19.75 dBm | S21 at ff_hot +0.09 dB, NF +0.06 dB |
| R_S3 32 ohm, R_L2 93 ohm, M5 400 um | -19.90 dBm | S21 at ff_hot -0.08 dB |
| R_S3 34 ohm, R_L2 94 ohm, M5 400 um, M3 300 um | -19.83 dBm | S11 at ss_cold -11.69 dB (from -12.04), NF +0.06 dB |
| the kept change with R_S6 longer (l 0.87 um) | -19.84 dBm | 0.31 mW more at tt, over the power row |

Current buys little at the power row's limit, so the fix moves stage 2's linearity and the gain split. More degeneration makes stage 2 more linear and its gain flatter over corners, since R_S3 grows against the 1/gm3 that falls in the cold. A wider follower has more gain into 50 ohm, so stage 2 swings less for the same output, and R_L2 returns the spare gain at ff_hot as less gain everywhere.

## Fix

R_S3 is 34 ohm (l 2.92 um, with its replica in the bias block), R_L2 98 ohm (l 2.31 um) and M5 400 um (40 fingers). At the same power (24.71 mW at tt on the schematic) the schematic reads -19.82 dBm at ss_cold and -19.59 dBm at ss_hot. The signoff run of the change on the extracted leaves reads -18.41, -19.45, -19.68, -16.63 and -18.04 dBm at tt, ss_hot, ss_cold, ff_hot and ff_cold. Its cost is stage 2's noise in R_S3: the noise figure on the extracted leaves rises by 0.04 dB at ss_hot (5.36 dB) and ff_hot (5.07 dB), and on the core extracted with resistance from 6.66 to 6.68 dB at ss_hot. The same core meets S11 at ss_cold (-8.04 dB, from -7.99 dB), while its lowest S21 at ff_hot, at 1.5 GHz, falls from 12.06 to 12.03 dB. M5's overlap and gate-to-bulk capacitance are not bootstrapped (design note on the follower's headroom at the slow corners), so D2's pole on the extracted leaves falls from 4.7 to 3.8 GHz at ss_hot and from 6.3 to 5.0 GHz at ff_hot, and the follower's gain at 1 GHz is not kept at 1.5 GHz. The crossing ff, -40 C, 1.98 V with resistors and capacitors high still misses the row (-21.14 dBm at 16.3 dB of gain), and stays listed.
