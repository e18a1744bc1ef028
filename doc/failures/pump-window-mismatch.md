# Pump: up and down currents apart at the window's ends

The first pump mirrored the 100 µA reference straight into an NMOS sink and, through a PMOS diode, into a PMOS source, both with L = 1 or 2 µm. In a DC sweep of vctrl with an ideal reference (schematic), up and down differed by 7 to 10% at vctrl = 0.25 V and by 16 to 29% at vdd − 0.25 V over the three corners. In weak inversion the long devices still lose or gain about 20% of their current across the window through drain-induced barrier lowering, and the two sources move in opposite directions. The up source's gate is now set by an amplifier that holds a quarter-size replica of both sources, with copies of the switches, at vctrl. The same sweep gives less than 1% of mismatch from 0.2 V to vdd − 0.2 V at tt, ss and ff.
