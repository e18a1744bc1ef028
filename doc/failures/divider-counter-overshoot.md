# Counters: transient overshoot beyond 1.32 V at ff

At ff (vdd = 1.26 V, −40 °C) the steady levels of every counters node lie between vss and vdd, but a node left floating by a device that turns off is kicked beyond the rail it was held at, by that device's overlap capacitance and channel charge. In the TSPC registers this happens to the first-stage output when its input falls in the high phase (down to −0.38 V), to the node between the first stage's PMOS when an input rises (0.31 V above vdd), and to the outputs, which also follow the channel of a PMOS they gate inside a first-stage stack (−0.31 V). In the present counters the worst device sees 1.65 V and 83 of the 110 devices exceed 1.32 V for a few picoseconds, against 1.70 V and 154 of 261 in the first counters (scan of the divider bench deck with a 5.0 GHz input and N = 32, ff, schematic, every terminal pair after 2 ns). Smaller clocked devices, wider second-stage inputs or the clocked PMOS at the supply end gave 1.57 to 1.61 V, and a transmission gate in place of the clocked PMOS gave 1.74 V (same scan). Scratch decks of single stages show that an output held low by a 0.4 µm clocked device stays within 60 mV of vss only with about 8 fF on it, while these outputs carry 3 to 6 fF, so the overshoot is not yet mended.
