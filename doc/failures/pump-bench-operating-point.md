# Pump bench: charge runs without an operating point

With the new matching amplifier and buffer, the first charge run at the bottom of the window at tt (nominal, schematic) failed all four attempts of the retry ladder: dynamic gmin stepping, true gmin stepping and source stepping failed, and the transient operating point stopped in the bias cell's xq1. The original pump had needed the fourth attempt for the same run. With the detector's outputs held by sources the same deck converged, so the search of the whole circuit fails rather than the circuit lacking an operating point. A gentler gmin ramp (gminfactor = 2), which changes the search and not the solution, converged that run, and the ladder now tries it second and again after seeding the bias cell. Over the nominal runs and five mismatch samples at tt, ss and ff, five runs needed it and none needed more.

The bias cell's held ctat follower made it harder again. At ss and −40 °C with vdd 1.14 V and vcc 2.375 V (make crossings, schematic) the first charge run at the top of the window stopped in every attempt of the ladder, first in the bias core (xq1), then, seeded, in the cascode follower (xqcascode). The shunt and the gentler ramp together converged the same deck, so that pair is now the ladder's fourth attempt, ahead of the seeded ones, and the bench at that crossing ran with it (static phase error 13.4 ps, nominal devices).
