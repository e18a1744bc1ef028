# Loop: the transistor run's first fb edge 500 ps from the start-up runs' prediction

The first loop bench run at tt that reached the transistor run (band 2) interpolated vtune (0.5214 V) and the first settled fb edge (7.231 ns) between two start-up runs with a 2 ps step, and placed ref 100 ps ahead of that edge. The transistor run, at a 1 ps step, had the right frequency (4000.7 MHz before the first ref edge) but its first fb edge came at 6.731 ns, two oscillator cycles early, so it started 451 ps the other way. Its count (32 in each of ten cycles), sign of correction and power (35.2 mW) were read from that run offline. Cause: the counters start in no defined state, so the number of oscillator cycles before the first fb edge depends on the step and on vtune (a start-up run at 0.586 V gave 6.959 ns where its neighbours gave 7.23 ns). Fix: the start-up runs now use the transistor run's deck, step and attempt; the one within 5 MHz of N fref is kept as it ran, with no interpolation, and the transistor run repeats it exactly until its first ref edge. The same run's settling run stopped at its operating point, and the bench then reported neither run; both now go through the same attempt ladder, and each reports what it can.
