# output_buffer: duty-cycle correction slow to settle

The output bench took about 230 s of CPU time a run in CI, fifteen runs in all, because it discarded 120 ns while the duty-cycle correction settled. The operating point starts the corrector at its dc balance, with out and out_b at mid-swing, but the running loop settled 10 to 15 mV higher (trim 621.6 against 632.4 mV at tt, 591.0 against 605.4 mV at ss, 655.9 against 666.3 mV at ff, output bench deck run for 230 ns, schematic, nominal), and further away in mismatch samples. At dc the chain's gain absorbs the integrator's input offset with almost no change of trim, whereas the running loop can absorb it only by moving the duty cycle. The loop was also lightly damped: from that start the trim rang with a period near 120 ns, and in one ss mismatch sample the duty cycle was 0.30 points low at 70 ns, 0.07 points high at 130 ns and within 0.01 points of its settled value only after 160 ns (ss, sample 2, the deck run for 260 ns, schematic). A 20 kOhm resistor now sits in series with an integrating capacitor of half the size (0.8 pF), so the loop is both faster and damped, and a 50 fF capacitor on trim holds the 1 GHz ripple that comes back through the trim resistor to about 30 mV. The settled duty cycle moves by less than 0.02 points. From the same operating point it is within 0.012 points after 60 ns at ss (nominal, the deck run for 200 ns) and, averaged over 11 periods from 80 ns, within 0.018 points in each of the five ss mismatch samples (the deck run for 160 ns). The bench measures those 11 periods at a 6.25 ps step, because steps of 8 ps and longer stopped with too small a time step at a divider edge. The KLU solver was tried and dropped, because the operating point of one ss mismatch sample failed with it and converged with the default solver.
