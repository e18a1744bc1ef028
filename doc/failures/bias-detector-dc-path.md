# Bias: supply detector outputs without a DC path

The comparator nodes vcc_ok and vdd_ok sat between a PMOS copy of the detector current and the 2 µA NMOS sink, two current sources with no resistive path between them, so their DC level rested on the balance of two output conductances. The divider deck found no operating point at tt without a 1 TΩ shunt on every node (gmin and source stepping both failed), and other decks seeded the bias nodes. Each node now has a 500 kΩ rppd to its own inverter's output. At the inverter's trip point it carries no current, so the threshold is kept, and away from it the node still swings to a full logic level with 1.2 µA of imbalance. With the change the same deck, first-loop level converters included, found its operating point at tt without the shunt (scratch operating-point run, schematic). DC sweeps with the bias bench loads (schematic) gave vcc thresholds of 2.135, 1.881 and 2.291 V at tt, ss and ff against 2.128, 1.873 and 2.282 V before, and vdd thresholds of 1.025, 0.910 and 1.101 V against 1.022, 0.906 and 1.097 V. The bias bench met at the three corners with the change (startup_us 0.592, 0.569 and 0.568).
