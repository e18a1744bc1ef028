# Prescaler layout: first draw

The first GDS from layout/prescaler.py matched the schematic in LVS but failed the kit's KLayout deck on 129 minimum-area errors (M2.d, M3.d and M4.d, 0.144 µm²). Every via stack had square 0.3 µm pads, 0.09 µm², and the pads that a wire does not continue stood alone. The pads are now 0.39 µm square, 0.152 µm², which the 0.6 µm track pitch still clears.

The same draw placed the tiles in the order g1, m1, s1, m2, s2, the q2 followers, g3, m3, s3. Its capacitance-only extraction (pex in signoff/prescaler.toml) gave q3_p 34.4 fF and q3_n 26.0 fF, because ff3's slave sent q3 back across the whole row on the bus to g1, and a 1 kΩ load into 34 fF is a 34 ps time constant on a 200 ps half cycle. The row is now ordered g3, m3, s3, g1, m1, s1, m2, s2 and the q2 followers, so that every gate and latch output goes to its neighbour through the channel under the track pairs and only the emitter-follower outputs (q2_low_p, q2_low_n) and the ports travel on the bus. The next extraction gave q3_p 5.9 fF and q3_n 7.7 fF, with q2_low_p and q2_low_n at 28 and 29 fF behind the followers' 200 µA.
