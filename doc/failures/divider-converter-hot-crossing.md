# cml_to_cmos: no clock at the hot supply crossing

The first cml_to_cmos set its pair's gate level from vcc less one VBE through a resistor divider, while its tail bias and loads hang from vdd. At 125 °C with vcc at 2.625 V and vdd at 1.14 V the divider put the gates so high that the pair had about 0.1 V left across it. Driven like the prescaler's output (0.15 V a side at 1.25 GHz through 1 kΩ, 40 fF load), its output peaked at 0.13 V at tt and 5 mV at ss, and the divider bench at ss at that crossing gave no fb edge. The gates are now coupled through 50 fF from the input followers and biased at 0.65 vdd through 20 kΩ, so level and loads follow vdd alone. A scratch bench with that drive (schematic) gave a full clock from −0.03 to 1.17 V at the hot crossing, and the divider bench at ss at the crossing, with the first-loop counters, counted N without error and gave a modulus margin of 248 ps.
