# Bias: supply detector transistors in deep saturation

Each supply detector's npn (xqvcc, xqvdd) pulled its output node against a 2 µA PMOS reference, so above its threshold it sat in deep saturation with the collector near ground. At ff the oscillator, pump and spur benches stopped with "timestep too small" in these transistors, and the operating point of the whole loop on transistors failed on them, even with 1000 iterations. The collector now feeds a PMOS diode from vdd, which holds it about 0.6 V below vdd, and a 1:1 PMOS copy of its current meets a 2 µA NMOS sink mirrored from the same core sense; an inverter restores vcc_low and vdd_low. The threshold is the same comparison of the npn current with 2 µA, so the detector thresholds are unchanged. With the change the bias bench met all seven cases at tt, ss and ff (schematic), and the loop's operating point converged at tt with both the default and the KLU solver.
