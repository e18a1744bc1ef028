# Pump: off-current buffer offset at the window's ends

With the folded-cascode matching amplifier and a full-size replica, the pump bench's nominal skew at the top of the window at ss rose from 18.3 ps to 28.1 ps (schematic), while the unity-gain buffer held the dummy node 23 mV below vctrl there and 8.5 mV above it at the bottom. With the buffer replaced by an ideal follower (an exploration run, not a design), the skews were 11.4 and 12.5 ps at ss, 9.3 and 6.4 ps at tt and 9.0 and 3.0 ps at ff at the two ends. At the top the PMOS output switch works in triode, so the up source's drain follows the dummy node while the source is off and vctrl while it is on, and the step is taken out of the up current, about 0.7 ps per millivolt at ss. The NMOS pair of the buffer's upper half was in triode there, with its diode-side drain 70 mV above its tail node, and its mirror ran at 1.25 µA/µm². The buffer's loads are now wide, weak-inversion devices 2 µm long and its pairs 1 µm long, which gives an offset of +5.7 to −8.6 mV at ss, +5.1 to −7.4 mV at tt and +4.9 to −6.0 mV at ff over the window, with 76° of phase margin or more. A folded-cascode buffer held the dummy node within 1.2 mV in the DC sweep, but the pump bench's charge runs then failed their operating point at every corner, even with the bias cell seeded, and a two-stage version did the same, so neither was kept.
