# Bias: output cascode over 1.32 V at ff

The first outputs had one PMOS cascode each, with its gate on a resistor tap of vcc. In the bias bench cases at ff (2.625 V, schematic) the mirror device saw 1.31 V while its output was off, the pump output's cascode saw 1.34 V while the output turned on from 0.13 V, and a 100 ns supply ramp dragged the tap 0.15 V above its fraction through the cascodes' gate capacitance. Two devices cannot share 2.625 V with margin when the receiving node starts near 0 V. Each output is now a stack of three PMOS (mirror device, a cascode on tap50 and a cascode on a 0.79 V emitter-follower node), the tap string has a capacitor ladder in the same ratios, and the worst lv device in the four bench cases at ff is 1.29 V.
