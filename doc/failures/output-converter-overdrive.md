# output_buffer: converter starved of overdrive

The first output_buffer drove its coupling capacitor from an npn pair whose bases sat at the CML levels, so its swing was held to 0.35 V to keep the base-collector junctions from forward bias. The first inverter then saw only 0.17 V either side of its switching point, and at ss its delay depended so strongly on that overdrive that a 32 mV step of the trim voltage moved the duty cycle by 12 points (scratch run of both dividers and output_buffer at ss, schematic, a resistor reference in place of the bias cell). Emitter followers now shift the input down one vbe, which lets the pair swing 0.7 V, and a shared 670 ohm load resistor keeps its vce below 1.7 V at ff. The open-loop sensitivity is now 1.0 %/10 mV at ss and 0.46 %/10 mV at ff in a trim sweep of output_buffer alone.
