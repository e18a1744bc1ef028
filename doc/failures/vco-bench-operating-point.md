# Oscillator bench: an operating point lost in the prescaler's latches

With each run's operating point seeded only at the bias cell's nodes, one point of about sixty needed a second attempt: band 0 and later band 15 at vdd/2 with vdd 50 mV low (vco bench, tt, prescaler extracted). The first attempt's operating point went through failed gmin and source stepping, with singular matrices at the extracted prescaler's latch nodes, and ended with "Transient op failed, timestep too small". Cause: the prescaler's latches and the oscillator's new tap mirror start from nothing, and a supply step away from the seed was enough to lose them. Fix: the bench finds the whole fixture's operating point once, at the middle code and vdd/2, seeded from the bias cell, and every run seeds every node of it except the tank nodes (held by the run's own .ic) and the nodes that a source drives, which KLU refuses to seed. No point of the three corners needed a retry after that, and each run's CPU time fell from 5 to 6 s to about 3.5 s because the operating point converges at once.
