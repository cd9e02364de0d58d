# chivra_bias: start-up during a slow VDD ramp

The first start-up circuit sensed the core with a pmos copy of its current into a node that was pulled low through a device switched by the injector signal. During a 10 us VDD ramp with EN high, at ss_cold and ff_cold, the sense node drifted to about 0.8 to 1.1 V through subthreshold current while VDD was still too low to run the core. The injector was then off, the pull-down was switched off with it, and nothing could bring the node back, so the core stayed at zero current.

The pull-down is now a long ratioed nfet (W 0.42, L 8) whose gate is the pmos mirror gate. It holds the sense node low whenever the core carries no current, whatever the supply did before. Once the core runs it draws 0.1 uA at tt and 0.8 uA at ff_hot, and nothing in power-down. The three start-up cases pass at all five corners.
