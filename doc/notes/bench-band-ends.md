# Benches: both ends of every band

The band figures were read from decade sweeps that stopped at 1.496 GHz, so the 1.5 GHz end was never judged, and the noise band started at 0.2113 GHz. The sparam and noise benches now sweep each band in 25 MHz steps from its lower to its upper end, and the readers refuse a sweep that misses either end. Against the release of 2026-12-20 this moved S11 at ss_cold from -8.17 to -8.14 dB, the noise figure at the hot corners by 0.004 dB and at ff_cold from 3.47 to 3.52 dB, where it peaks at 0.2 GHz.

The first release run with the change (2026-12-21) failed every row of the sparam bench: ngspice's `sp dec 40 1e7 2e10` ends at 19.95 GHz, where `ac dec` ends at 20 GHz, so the stability band lost its upper end. The bench now sweeps 19.9 to 20 GHz apart (`sp lin 3`, because `sp lin 2` gives one point) and the reader joins the two sweeps.
