# chivra_stage1: wake time at the slow corners

I1 settles within 5% 45 ns after ENB_RF falls at tt, but 59 ns at ss_cold and 62 ns at ss_hot when the stage starts from its power-down operating point, against 60 ns in the wake budget. After a long power-down, leakage through M2 and M1 can leave G1 near 0 V (0.01 V at ss_hot), and Cin (80 pF) must then charge to V_GS1 through R_F and the source (about 34 ns time constant) before the loop closes and settles with Cin (R_s + R_in). Cin and R_F are both fixed by the match and the gain, so the fix, if one is needed, is to carry the extra few nanoseconds in the EN_RF delay budget.
