# chivra_stage1: input resistance over corners

The real part of R_in at 1 GHz is 54 ohm at tt but 72 ohm at ss_hot and 34.5 ohm at ff_cold, outside the 38 to 68 ohm corner bound. Stage 1 is self-biased, so I1 = (VDD - V_GS1)/(R_hdr + R_DC + R_L1) follows the supply and the res_high_po corner. I1 runs from 3.4 mA to 6.6 mA, gm1 from 50 mS to 109 mS, and R_in goes as 1/gm1. No choice of R_L1, R_F and M1 inside the stage fits a 2.2 to 1 spread of gm1 into a 1.8 to 1 window, so tt was centred near 54 ohm, where S11 holds -10.4 dB at ss_hot and -9.3 dB at ff_cold over 0.1 to 1.5 GHz.

R_in also rises with frequency (46 ohm at 0.1 GHz to 59 ohm at 1.5 GHz at tt) because the capacitance at D1 (stage 2's input through C_c, M2's drain and wiring, about 0.4 pF) takes loop gain away above 1 GHz. A bias for stage 1 that holds gm1 (for example a current source for R_DC) would close the corner spread but changes the architecture.
