# Noise source temperature

The noise bench first set its 50 ohm source resistor to 290 K with the instance
parameter `temp=16.85`. A lone 50 ohm source then read a noise factor of 1.093,
which is 317 K: ngspice 45 took the instance value as an offset from the
circuit temperature, not as the resistor's own temperature.

The source resistor is now noiseless (`noisy=0`) and the extractor adds the
source's 4kT0Rs at 290 K itself. The 6 dB and 3 dB pad tests run the pad at
290 K with `.temp 16.85`, and read their loss within 0.1 dB.
