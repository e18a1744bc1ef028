# Pump: skew spread led by the detector and the matching amplifier

Over the pump bench's five mismatch samples at ss with the mirror-summing amplifier and half-size replica (schematic), the zero-charge skew at the top of the window spread from −13.9 to 18.4 ps around a nominal 18.3 ps. Removing the drawn MOS mismatch of one group at a time from sample 4's charge run at its zero-charge skew moved that skew by −23.0 ps for the detector, −16.0 ps for the matching amplifier and +8.8 ps for the main sources, and by under 4 ps for the replica, the buffer and the switches. One-sigma threshold steps of every device on the same deck of sample 1, with all other MOS mismatch removed (kit threshold coefficients of 3.9 mV·µm for NMOS and 2.2 mV·µm for PMOS), gave 10.5 ps rms at the top and 9.1 ps at the bottom: detector 6.9 and 6.7 ps, amplifier 5.1 and 4.0 ps, replica 4.6 and 3.6 ps, main sources 3.2 and 2.6 ps, switches 1.9 and 1.1 ps, buffer 1.1 and 1.2 ps. A 2 nm length step, which the kit draws per device whatever its area, added 3.5 ps rms from the detector's short PMOS (q, y and clock inverters) and about 1.2 ps from each PMOS source. The spread therefore did not come mainly from the main sources against the replica, as the earlier note on the random offset found on another draw. The folded-cascode amplifier, the full-size replica and the longer buffer devices bring the same steps on the new pump (ss sample 1) to 4.6 ps at the top and 3.8 ps at the bottom: amplifier 1.0 and 0.6 ps, replica 2.9 and 2.5 ps, main sources 2.9 and 2.5 ps, switches 1.7 and 1.1 ps, buffer 0.6 and 0.5 ps. With the detector unchanged at 6.9 ps, the total at the top is 8.3 ps rms, and the detector now carries most of it.
