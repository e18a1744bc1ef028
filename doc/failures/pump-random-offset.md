# Pump: static phase error spread by the off-current buffer

With mismatch, the zero-charge skew spread over about 10 ps rms (15 samples at tt, ss and ff, detector and pump with an ideal reference, schematic), and one sample reached 38 ps at ss, the largest inside the 40 ps limit. Widening one device group at a time by 2% showed that the skew moves 11 to 14 ps for 2% of current between the main sources and the replica, and less than 0.7 ps for the same change in any amplifier, buffer, switch or detector group. The replica leaves that mismatch in the off currents, the unity-gain buffer must carry it, and its offset of a few millivolts then moves the switched drain nodes by the same amount at every edge. Doubling every detector device changed nothing, and a buffer with four times the current halved the spread but moved the skew at the top of the window at ss from 11 to 27 ps. The replica is now half the size of the main sources, which takes 2.5 ps off the worst sample (35 ps against 38 ps at ss, same draw), and the other samples at ss stay under 23 ps.
