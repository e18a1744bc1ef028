# Bias: vcc detector threshold

The first vcc detector compared an NMOS gate on a vcc tap with a 2 µA reference copied from the core. At ff the starved core at low vcc also starved the reference, so vcc read as good at 1.75 V while the outputs were at 60% of their final value, and at ss the NMOS threshold sat above 2.375 V, so bias_ok never rose (DC sweeps of vcc with the bias bench loads, schematic). A bare npn VBE threshold fixed both corners but was too steep over temperature, and at ss and −40 °C it kept bias_ok low. The detector is now an npn with a 50 kΩ emitter resistor carrying the 2 µA PTAT reference, so its threshold is one VBE plus about 0.1 V PTAT: 2.05 V at tt, 1.8 V at ss, 2.2 V at ff and at ss −40 °C, each above the vcc at which the outputs are within 3% of final. The vdd detector has the same form, with thresholds of 0.88 to 1.06 V.
