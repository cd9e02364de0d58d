# Bias noise at the low end of the band

The first noise run of the whole circuit read 4.94 dB at 0.2 GHz against
4.43 dB at 1 GHz (tt), and 6.15 dB against 5.34 dB at ff_hot. The device
budget at 0.2 GHz showed the VCAS1 branch (its mirror and the M2 replica's
resistor, 9% of the output noise at ff_hot) and the VTAIL replica (4%) passing
their noise to M2's gate and M6's gate through decaps that only roll off near
100 MHz.

Both lines now run through 5 kohm of res_high_po from their replica into the
decap (VCAS1 2 pF, VTAIL 2 pF plus M6's gate), which puts the poles at 9 to
16 MHz. The worst noise figure in the band fell to 4.66 dB at tt and 5.53 dB at
ff_hot. The RC adds about 40 ns to the wake at ss_cold (226 ns), inside the
budget.
