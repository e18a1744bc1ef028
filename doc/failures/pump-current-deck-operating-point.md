# Pump current deck: no operating point with the held ctat follower

Once the bias cell's ctat follower gained its hold diode, the pump bench's current deck for code 0 at tt (schematic) stopped at the first point of its DC sweep in the bias core (xq1), after gmin and source stepping failed, while codes 1 to 3 and the charge runs at ss and ff ran. Seeding the bias nodes from the cell's own operating point did not help, and a gentler gmin ramp (gminfactor 2) converged the same deck, with and without the hold diode. The current decks now take the charge runs' retry ladder: as drawn, then the gentler ramp, the 1 TΩ shunt and the seeded attempts.
