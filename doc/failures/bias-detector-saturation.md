# Bias: vcc detector npn saturated at the hot supply crossing

At 125 °C with vcc at 2.625 V and vdd at 1.14 V (make crossings, pump bench, schematic) the pump's charge runs stopped with a time step too small in the bias cell's vcc detector. The detector npn draws more than its 2 µA reference at that vcc, and its 1 µm by 1 µm PMOS diode load needed more than the 0.6 V of headroom that vdd leaves above the collector, so the npn saturated. The diode and its copy are now 40 µm by 0.5 µm, in weak inversion at these currents, so the collector stays within 0.3 V of the base up to vcc 2.625 V, and the vdd detector has the same mirror. The pump bench then ran at that crossing (static phase error 16.9 ps, nominal devices).
