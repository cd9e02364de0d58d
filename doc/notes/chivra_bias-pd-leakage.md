# chivra_bias: power-down leakage of short pfets

The first cut drew 306 nA in power-down at ff_hot. Almost all of it was subthreshold current of pfets at L 0.15 that are off with the full supply across them (the second EN inverter, the start-up NOR, the Schmitt feedback device and the RC charge switch), at 37 to 52 nA per um of width. These devices are now drawn at L 0.35 and the cell draws 3.4 nA at ff_hot. The large ENB_RF driver keeps L 0.15 because its pfet is on in power-down.
