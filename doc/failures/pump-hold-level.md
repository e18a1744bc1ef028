# Pump: hold level below vdd/2

With a 2 µm PMOS and a 1 µm NMOS switching the two 3 kΩ rppd of the hold divider, vctrl held at 0.576 V at tt and 0.547 V at ss instead of vdd/2 (DC operating point with hold high, schematic), because the PMOS switch's resistance was about 240 Ω higher. The switches are now 8 µm and 3 µm, about 150 Ω each, and vctrl holds within 4 mV of vdd/2 at tt, ss and ff.
