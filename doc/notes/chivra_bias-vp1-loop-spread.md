# chivra_bias: gm1 R_L1 spread of the VP1 loop

The first VP1 branch was a constant-gm loop with K = 4 (XMQ4 four times the M1 replica XMQ1) and res_high_po for R_B. It held gm1 R_L1 within 5% at ss_hot but let it fall 22% at ss_cold and rise 12% at ff_cold, because the product gm R_B of the pair is not fixed by K alone. It is ln K for a pair in weak inversion, 2(1 - 1/sqrt K) in square law and nearer 1 - 1/K with velocity saturation, and the pair at L 0.15 moves between these over the corners (0.69 at ss_cold, 1.05 at ff_cold). At ss_cold I1 fell to 2.7 mA and S11 to -6.7 dB, because R_in rose to 70 ohm.

The loop now runs at K = 16, which keeps the pair nearer weak inversion: gm1 R_L1 is -12% at ss_cold and +9% at ff_cold against tt (from op runs of the whole schematic). K = 32 gave no further gain. A current injected into the replica's gate from the V_GS/R reference was tried as well and moved ss_cold by 3%, so it was not kept.
