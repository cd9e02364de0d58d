# Integration: transient time on the extracted leaves

The first whole run on the extracted leaves had not finished p1db and wake after 15 minutes of CPU each, against about 3 minutes on the schematic. Magic extracts every finger as its own transistor, so the four leaves held about 780 transistors against 110 in the schematic (src1 alone 160, M1 80, C_D 108).

`make netlists` now extracts each leaf with `signoff extract` and merges the fingers of each transistor (same model, gate, bulk and length, drain and source in either order) into one device with the summed width, areas and perimeters and nf set to the finger count, keeping every wiring capacitor. The models configuration simulates that netlist through its `extracted` key, and signoff checks that it matches the schematic and keeps Magic's capacitance. The whole models run then took 8 minutes 16 seconds on 8 cores.
