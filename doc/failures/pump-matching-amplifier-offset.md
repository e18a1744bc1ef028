# Pump: matching amplifier offset at the window's ends

In a DC sweep of the pump with the bias cell (idle state, schematic, nominal tt, ss and ff), the mirror-summing matching amplifier held the replica node 5 to 7 mV above vctrl at 0.25 V and 17.5 to 19 mV above it at vdd − 0.25 V. At the top of the window at ss its NMOS pair's diode-side drain sat at 0.614 V against a tail node of 0.543 V, so the pair worked in triode, and at either end the pair's current reached the output through mirrors of 1 to 2 µm² in weak inversion. One-sigma threshold steps of each device in the charge runs of ss mismatch sample 1, at its zero-charge skew with every other MOS mismatch removed, gave the amplifier 4.0 ps rms of skew at the bottom of the window and 5.1 ps at the top, and removing the amplifier's drawn mismatch from ss sample 4 moved its skew at the top by 16 ps (pump bench, schematic). The amplifier is now a folded cascode: both pairs in weak inversion feed one PMOS mirror through cascodes, with long strong-inversion sinks, so no input device leaves saturation at either end. The same sweep gives the replica node within 0.2 mV of vctrl at every corner and window point, and the matching loop, opened at the amplifier's replica input, has 52° of phase margin at its worst point (ff, vctrl = 0.8 V, 13 MHz) with 19.2 pF on vbp, against 44° at the same point before. The old offset had been holding the up current 1.1% above dn at the top of the window at ss, which hid part of the buffer's error in the next note.
