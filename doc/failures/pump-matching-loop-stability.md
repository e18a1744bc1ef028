# Pump: matching loop without phase margin mid-window

With 6 µA tails, short input pairs and 2.4 pF on the up source's gate, the loop around the replica crossed at about 70 MHz with no phase margin at vctrl = 0.6 V, where both input pairs conduct and the replica node's resistance is highest (AC loop gain with the loop opened at the amplifier's input, tt, ss and ff, schematic). At the window's ends only one pair works, so the first corner runs there had looked stable. The pairs now run in strong inversion (1 µm by 2 µm) from 2 µA tails, and the gate carries 9.6 pF of cap_cmim, which with the half-size replica gives 67 to 89° of margin at crossings of 0.7 to 11 MHz over the window and corners.
