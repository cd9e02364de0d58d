# chivra_buffer: headroom and gain at the slow corners

At ss_hot and ss_cold, D2 sits at 1.16 to 1.18 V and V_GS5 is 0.83 to 0.88 V, so RFOUT sits at only 0.31 to 0.34 V. With the tail at 360 um, M6 left saturation in the trough of the -20 dBm swing. The tail is now 600 um wide (V_DSsat 0.12 to 0.18 V), which leaves 30 mV (ss_hot) and 50 mV (ss_cold) of margin in the trough. The tail current falls 8% at ss_cold because M6 runs at 0.3 V while its replica runs at V_GS.

The follower's small-signal gain is -4.5 dB at ss_hot, outside the -3 to -4 dB budget, and -5.0 dB at the -20 dBm swing. A wider M5 does not help, because each um of M5 adds about 0.72 fF at D2 (overlap and gate-to-bulk capacitance are not bootstrapped) and the loss moves to the D2 pole. This is not fixed. The remaining choices are a smaller drop across R_L2 (which costs stage 2 gain), more tail current (which costs power) or a gain budget that moves into stage 1.
