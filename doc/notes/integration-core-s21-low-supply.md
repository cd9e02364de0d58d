# Core S21 at typical transistors, 1.62 V and 85 C

After the input P1dB fix (design note on the compression reference level), the whole core extracted with resistance read 11.96 dB of S21 at 1.5 GHz at typical transistors, 1.62 V and 85 C, against the 12 dB row (13.23 dB at 1 GHz). Supply and temperature are both inside the specification's ranges, so this crossing is one of its corners. The core's configuration ran only tt, ss_hot, ss_cold and ff_hot, and the crossings bench has no case of typical transistors at the low supply and the hot end, so no row saw it. `signoff/chivra_core.toml` now runs its S21 row at this corner (tt_lv_hot) too.

## Cause

The fall from 1 to 1.5 GHz grew from 1.12 to 1.27 dB with the P1dB fix. The 400 um follower and the 98 ohm R_L2 lower D2's pole, and on the schematic stage 2's share of the fall rose from 0.14 to 0.23 dB. A probe of the core at this crossing (an AC point at 1, 1.25 and 1.5 GHz on a copy of the core bench) splits the fall as follows.

| View | Stage 1 (to D1) | Stage 2 (D1 to D2) | Follower |
|---|---|---|---|
| schematic | 0.21 dB | 0.23 dB | 0.03 dB |
| extracted leaves | 0.47 dB | 0.28 dB | 0.04 dB |
| core extracted with resistance | 0.68 dB | 0.46 dB | 0.13 dB |

The extra fall on the core sits in the gate feeds and wiring that architecture section 14 redraws.

## Runs

Each line is one change on a copy of the schematic, run by `signoff sim --schematic` (S21 at tt, 1.62 V, 85 C by `--at`, the high-gain crossing from the crossings bench).

| Change | S21 least, tt 1.62 V 85 C | S21 at 1 GHz there | P1dB ss_cold | P1dB ss_hot | P1dB ff, -40 C, 1.98 V, RC high | NF ss_hot |
|---|---|---|---|---|---|---|
| none | 13.217 dB | 13.692 dB | -19.820 dBm | -19.588 dBm | -21.234 dBm | 4.794 dB |
| M4 60 um | 13.175 | 13.638 | -19.847 | -19.701 | -21.227 | 4.802 |
| M5 350 um | 13.197 | 13.630 | -19.842 | -19.616 | -21.226 | 4.796 |
| R_L2 96 ohm | 13.067 | 13.532 | -19.744 | -19.497 | -21.151 | 4.801 |
| M3 300 um, its replica 5 um | 13.255 | 13.769 | -19.936 | -19.653 | -21.258 | 4.798 |
| M3 L 0.15, its replica too | 13.075 | 13.541 | -19.883 | -19.475 | -21.669 | 4.737 |
| C_S3 0.40 pF across R_S3 | 13.310 | 13.733 | -19.855 | -19.636 | -21.294 | 4.785 |
| C_S3 0.46 pF | 13.333 | 13.744 | -19.867 | -19.654 | -21.309 | 4.781 |
| C_S3 0.52 pF | 13.361 | 13.757 | -19.882 | -19.674 | -21.327 | 4.777 |
| C_S3 0.59 pF, R_L2 97 ohm | 13.318 | 13.692 | -19.861 | -19.655 | -21.308 | 4.775 |
| C_S3 0.98 pF, R_L2 96 ohm | 13.489 | 13.726 | -19.958 | -19.787 | -21.434 | 4.752 |
| C_S3 1.27 pF, R_L2 95 ohm | 13.640 | 13.756 | -20.056 | -19.901 | -21.552 | 4.755 |

Sizes move the gain at every frequency together (M3 at 300 um also costs S11 at ss_cold, -11.68 dB from -12.09 dB, and M3 at L 0.15 takes 25.7 mW at tt). Only a zero in stage 2's degeneration lifts 1.5 GHz more than 1 GHz. It raises the gain at 1 GHz a little too and takes degeneration away there, so the input P1dB pays for it, and the high-gain crossing (a listed miss) limits the capacitor. A larger capacitor with a smaller R_L2 buys more lift but loses more P1dB than the same lift from the capacitor alone.

## Fix

C_S3, a 0.46 pF cap_mim_m3_1 (15.9 by 14.2 um), is placed across R_S3 with its bottom plate on S3 and its top plate on VSS, drawn over M3 and M4's source half. Its plate joins R_S3's head alone, so the DC path that the VB2 replica copies is unchanged. The architecture change was reviewed by one reader given the specification, the plan and the proposal with its schematic runs (design review, findings 55 to 62). With it, G3's input resistance turns negative in the band (about -36 ohm at 1.5 GHz by hand), which S-parameters cannot judge, so a 10 mV, 20 ps pulse at the input was run on the extracted leaves at ff_cold and at ff, -40 C, 1.98 V with resistors and capacitors high, before and after the change. D2's ringing falls below 0.3 uV rms 0.75 ns after the pulse in both designs, and its rms in the window from 0.5 to 0.75 ns after the pulse is 9.1 uV against 7.1 uV at the high-gain crossing.

On the core extracted with resistance (`signoff run signoff/chivra_core.toml` on this design) S21 reads 12.14 dB at tt_lv_hot and 12.14 dB at ff_hot (from 12.03 dB), S11 at ss_cold -8.04 dB, the noise figure at ss_hot 6.66 dB (from 6.68 dB) and active power 24.61 mW at tt. On the extracted leaves (`signoff sim` of each bench) S21 at tt, 1.62 V, 85 C reads 12.80 dB (from 12.66 dB), the input P1dB -19.76 dBm at ss_cold (from -19.68 dBm) and -19.57 dBm at ss_hot (from -19.45 dBm), and the noise figure 5.35 dB at ss_hot and 5.06 dB at ff_hot. The cost falls on the listed high-gain crossing, whose P1dB moves from -21.14 to -21.24 dBm (0.096 dB, under the tenth that would rule the change out) as its gain rises from 16.35 to 16.44 dB.
