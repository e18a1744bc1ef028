# Oscillator: no tuning at the top of the window

The first varactors had their body on vss, as a plain NMOS in the substrate. With vtune at 0.95 V the body effect puts the capacitance step at a gate voltage of about 1.37 V, while the gate, swinging with the tank, may not pass 1.32 V against the body. The gate tap had to stay near 1.0 V, so the curve flattened above about 0.75 V: in band 0 at tt the slope fell from 400 MHz/V in the middle of the window to under 60 MHz/V at its top edge (scratch runs at fixed points, schematic). The body of each varactor is now an isolated p-well tied to vtune, so the only large voltage is gate to vtune, which peaks at vtune = 0 where the varactor is inverted and a coupling capacitor of about half its size keeps the gate swing small. Three groups with gate taps at 0.432, 0.336 and 0.24 of vcc then give 178 to 309 MHz/V across the window and the bands at tt (vco bench, schematic), and gate to vtune reached 1.28 V at ff in scratch runs.
