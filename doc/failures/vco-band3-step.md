# Oscillator: the band3 step cancelled by its own varactors

The first 16-band bank gave band3 eight least significant capacitors (464 fF a side), as a binary bank needs. With the slower bands' varactor group switched in by band3, the step from band 7 to band 8 came out at 3 MHz against about 35 MHz for its neighbours (scratch runs at vtune 0.6 V, tt). Cause: while band3 is low, the group's pmos shorts its gates and the tank sees the whole coupling capacitor; once band3 is set, the coupling capacitor sits in series with the varactor and the tank sees less, which cancels most of one least significant step. Fix: the band3 and band2 bank capacitors carry the capacitance their groups take away (495 and 246 fF a side, against 464 and 232), trimmed so that the steps across 7 to 8 and 3 to 4 lie within the spread of the other steps at vdd/2 (29 to 44 MHz at tt, vco bench).
