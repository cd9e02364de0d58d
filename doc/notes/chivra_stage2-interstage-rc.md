# chivra_stage2: spread of R_B2 C_c

The res_high_po corner and its temperature coefficient, together with the cap_mim_m3_1 corner, spread R_B2 C_c by 1.75 to 1 over the locked corners. The allowed window of 15 to 25 ns is only 1.67 to 1. With C_c at 2.2 pF and R_B2 at 8.5 kohm the product is 18.7 ns at tt, 24.3 ns at ss_hot and 13.9 ns at ff_cold. The upper bound protects the wake budget, so the product is held under it. The low end at the fast corners only moves the interstage high-pass corner to about 11 MHz, which costs nothing at 0.1 GHz.
