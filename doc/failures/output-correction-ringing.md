# output_buffer: duty-cycle correction rang

The integrator was first sized from a hand estimate of the converter's sensitivity, 0.33 % of duty cycle for 10 mV of threshold, with a 10 µA tail and 3 pF. The real sensitivity was four to eleven times higher, so the loop crossed over close to the 10 ns sense filter and the 5 ns coupling corner. After a 10 µA, 20 ns kick into the integrator the duty cycle fell to 38 % and then rang between 45 % and 59 % with a period near 80 ns at ss (scratch run of both dividers and output_buffer, schematic, a resistor reference in place of the bias cell). The tail is now 3 µA and the capacitor 1.6 pF, sized from the sensitivity measured in an open-loop trim sweep at ss and ff, and a kick of 10 µA for 10 ns now recovers with a time constant near 25 ns at ss and ff, with about 0.7 points of overshoot.
