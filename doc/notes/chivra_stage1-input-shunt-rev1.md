# chivra_stage1: input match at 1.5 GHz with the bias-defined current

The first revision-1 stage 1 (M1 960 um for 80 mS at 5.1 mA, R_L1 115 ohm) missed S11 at ss_hot (-7.6 dB) and ss_cold (-6.7 dB), with the worst point at 1.5 GHz. There the input looked like 89 ohm in parallel with 1.2 pF at ss_hot. M1's 0.69 pF with the 0.52 pF bottom plate of Cin exceeds the 1.2 pF shunt bound, and the loop gain of stage 1 falls above 1 GHz, so the parallel resistance rises from 64 ohm at 0.1 GHz to 89 ohm.

M1 is now 800 um (0.58 pF at tt) and R_L1 is 125 ohm, which raises gm1 R_L1 at the same gm1 and brings the input back towards 50 ohm at low frequency. S11 is then -10.1 dB at tt and -8.26 dB at ss_cold on the schematic. The cost is src1's headroom: at ss_hot it sits 22 mV above its saturation voltage, not the 50 mV of the plan. Widening src1 from 1600 to 2000 um did not move that margin, because the device is in moderate inversion, so src1 stays at 1600 um.

The first drawn stage 1 put C_D under the Cin array. Extraction then gave 0.77 pF on RFIN (0.58 pF of bottom plate to the substrate and 0.19 pF to VDD1 through C_D) and 0.11 pF on G1, against 0.54 pF estimated, and S11 on the extracted stage 1 fell to -6.6 dB at ss_cold. C_D now sits beside the array and in the device row, which leaves 0.58 pF on RFIN and 0.10 pF on G1, and the core grew from 0.069 to 0.079 mm2. R_F went to 380 ohm and R_L1 to 135 ohm (with XRQL at 160 x R_L1) to bring R_in down at the slow corners; S11 on the extracted leaves is then -8.19 dB at ss_cold. src1 is now at the edge of saturation at ss_hot.
