# chivra_bias: corner spread and the V_GS/R loop

A mirror of the constant-gm current alone ranges from 0.62 (ss_cold) to 1.47 (ff_hot) of its tt value. A current of the form V/R from the same res_high_po spreads from 0.86 to 1.19 of tt even with a perfectly constant V, because the resistor corner and its temperature coefficient move together with the fet corner in the locked corner set. The branches therefore mix 6% of the core current with 94% of a V_GS/R current taken at a high current density (nfet L 0.15 at 35 uA/um), where V_GS rises at the slow corner and partly cancels the resistor. Stage 2 and tail currents then stay within -7% and +11% of tt.

The V_GS/R loop has three nodes of similar impedance and rang at tt and oscillated at the fast corners before compensation. A 0.5 pF Miller capacitor across XMV1 with an 8 kohm nulling resistor settles it within 1% in about 30 ns at ss_cold.
