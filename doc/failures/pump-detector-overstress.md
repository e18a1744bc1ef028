# Detector: floating nodes driven past 1.32 V

In the first detector the node between the two stacked PMOS that arm each register reached 1.54 V at ff, the node inside the reset NAND's NMOS stack fell to −0.29 V, and the X keeper's stack node reached 1.49 V (detector alone at ff, 1.26 V, schematic). Gate coupling drives these small floating nodes beyond the rails whenever both devices of a stack are off. Each register is now armed by a single PMOS that loses to the reset NMOS, the reset NAND is a pass-gate AND and an inverter, and a single 0.15 µm by 1 µm NMOS keeper on X, gated by Y, pulls X back to ground after the coupling of the reset edge. The pump bench still reports edge spikes at ff, where vdd leaves only 60 mV below the limit: up to 1.42 V, with some device above 1.32 V for 170 to 190 ps of each 8 ns cycle (samples 1 and 3), against 1.36 V for 12 ps at tt and 1.29 V at ss. These are coupling overshoots of the same kind as the input inverters' (1.35 V for 20 to 30 ps), and a 5 fF capacitor on X that halved them pushed the reset pulse at ss past 300 ps, so the spikes at ff remain open.
