# chivra_bias: V_DS of the VB2 replica

A diode-connected replica of M3 at L 0.15 runs with V_DS near 0.8 V, while M3 in stage 2 sits near 0.35 V under its cascode. At this length the drain voltage moves the current by about 20%, so a full-size M3 carried 2.0 mA instead of the 2.6 mA that 30 times the replica current predicts.

The replica now has its own M4 copy on top, with its gate on VCAS2 and the M3 replica's gate taken from the top drain. The replica's V_DS then follows the stage's, and the full-size M3 in the testbench carries 2.96 mA for 101 uA of replica current at tt. VB2 now depends on VCAS2, so the VCAS2 decap was kept small to avoid slowing the wake.
