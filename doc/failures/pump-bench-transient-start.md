# Pump bench: transient stops at its first step in the bias cell

At ff, three of the five mismatch samples of the pump bench stop at the initial time point of the first charge run, with ngspice naming the bias cell's vcc detector npn (xqvcc), which sits in deep saturation at a VCE of about 7 mV, and the spur bench at ff fails its operating point with NaN in the bias core. Forcing vctrl from a source instead of .ic, gmin and iteration options, and removing self-heating did not help. With the oscillator on vtune, the same stop happens at every corner whenever vtune is at or below 0.3 V, and removing the oscillator's varactors or their gate taps removes it, while each cell alone runs. The pump bench therefore loads vtune with a 0.9 pF cap_cmim in place of the oscillator, which moves the zero-charge skew by far less than a picosecond because vtune sits behind R3, and the fix for the start itself belongs to the bias cell.
