# Bias: supply detector transistors in deep saturation

Each supply detector's npn (xqvcc, xqvdd) pulled its output node against a 2 µA PMOS reference, so above its threshold it sat in deep saturation with the collector near ground. At ff the oscillator, pump and spur benches stopped with "timestep too small" in these transistors, and the operating point of the whole loop on transistors failed on them, even with 1000 iterations.

Fix: the collector now feeds a PMOS diode from vdd, which holds it about 0.6 V below vdd, and a 1:1 PMOS copy of its current meets a 2 µA NMOS sink mirrored from the same core sense; an inverter restores vcc_low and vdd_low. The threshold is the same comparison of the npn current with 2 µA, so the detector thresholds are unchanged. With the change the bias bench met all seven cases at tt, ss and ff, and the oscillator bench ran at ff (schematic).

What it cost: the new detector moved the operating point search of other decks. The divider bench's operating point then failed at tt (gmin and source stepping both failed, NaN in the level converter) and converged once the deck set rshunt = 1e12 (1 TΩ from each node to ground); the same option made the loop deck's search slower, so it is set in the divider deck alone. The loop deck's operating point failed unseeded for some bands and tuning voltages (tt start-up at 0.59 V, ff band 5) and converged at tt with the bias cell's nodes seeded from its own operating point, which the loop bench now tries second.
