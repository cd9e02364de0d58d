# chivra_stage2: compression after the noise change

Stage 2's own noise was cut by halving R_S3 to 22 ohm with M3 wider and R_L2 lower, which kept its gain and took its noise term at ss_hot and 1.5 GHz from 0.69 to 0.46. Together with the tail cut to 4.4 mA (to pay for a larger I1) it pushed the input P1dB to -20.4 dBm at ss_hot and -20.8 dBm at ss_cold. A run at each level showed stage 2 and the follower compressing by similar amounts, stage 2 because less degeneration leaves more of its transfer to the nonlinear 1/gm3.

R_S3 went back to 30 ohm (R_L2 91 ohm, M3 240 um) and the tail to 5 mA, with R_S6 of 20 ohm under M6 to lower the tail's noise. The p1db bench of that time read -19.88 dBm at ss_cold and -19.72 dBm at ss_hot on the schematic, but it took a level already in compression as its small-signal reference, and the row was in fact missed at ss_cold (design note on the compression reference level).
