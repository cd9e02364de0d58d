# chivra_stage2: gain from D1 to D2

With the starting sizes (M3 at L 0.15, R_S3 70 ohm, R_L2 150 ohm) the stage gave 0.7 to 1.1 dB from D1 to D2 at tt, not 3 to 4 dB. Three losses add up. C_c divides against M3's input capacitance (about 0.2 pF, so 0.7 to 0.9 dB for 2.2 pF). The body effect adds gmb/gm of about 0.18 to the degeneration. At L 0.15 and V_DS near 0.3 V, M3's gm/gds is near 10, so its output conductance adds to the degeneration as well.

M3 is now drawn at L 0.18 (gm/gds 39 in the tt table), R_S3 is 44 ohm and R_L2 is 134 ohm, which keeps the D2 pole above 3.5 GHz with 0.3 pF at D2. D1 to D2 is now 2.85 to 3.3 dB over 0.1 to 1.5 GHz at tt and 2.2 to 3.8 dB over the five corners. The lower R_S3 lowers the noise at D1, but M3's signal current at 0.2 V peak on D1 is now about 2.1 mA against 3 mA of bias.

The VB2 replica must follow the new M3. It is M3/30 (W 6.33, L 0.18) over an M4/30 cascode (W 2.67, L 0.15) on res_high_po w 1, l 2.8, which is 30 R_S3 with the same head-to-body ratio. With 100 uA into it the testbench gives I2 of 2.95 to 3.01 mA at the five corners.
