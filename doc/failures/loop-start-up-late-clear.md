# Loop: no settled fb edge after the clearing ref edge at ss

The first CI run with the extracted prescaler failed the loop bench at ss. The start-up run at band 0 and vtune 0.6479 V gave its first fb edge at 7.150 ns, before the oscillator had settled, so the bench ran it again with a ref edge that clears the detector at that edge. The next fb edge comes a reference period later, at 15.15 ns, and the run stopped at 15 ns, so the bench found no fb edge after the clearing edge and gave no loop figure at ss. On the schematic prescaler the first fb edge at ss was a settled one, because the counters' and latches' power-up state, and so the time of the first fb edge, changes with the netlist. A run with a clearing edge now runs to one reference period and 1 ns past the early edge. In the next run at ss alone (`signoff sim signoff/aalis.toml loop --corner ss`) the second start-up run gave 4000.33 MHz over the 2 ns before its first settled fb edge at 15.151 ns, and every loop row was met.

That run took 26.6 minutes alone, too long for CI. Its CPU time, from the bench's own lines:

- the bias cell's seeded operating point (attempt 0) failed for the start-up run and again for the transistor run, whose first try reuses attempt 0's settings with the start-up run's operating point as its seed, 119 and 118 CPU-seconds;
- the early start-up run simulated 15 ns although only its first 7.2 ns were read, 234 CPU-seconds, and the second 16.15 ns, 246 CPU-seconds;
- the transistor run, 824 CPU-seconds, against 718 in the CI run on the schematic prescaler at ss (that run's first settled fb edge came 7.5 ns earlier).

Fixes: a start-up run now pauses at the fb edge that it waits for (ngspice's stop command, once fb is past 90% of vdd), the first edge or the one a reference period after an early edge, and the bench checks that a run that ended short ended on an fb edge. On the whole IP, ngspice ends such a run with 'Too many iterations without convergence' after the line that says the stop condition was met, so only the lines after that one are allowed. The whole loop's runs hold the bias cell first (attempt 1), which served at ss where the seeded one failed. A first try held every node of the transistor run's seed with .ic, and its first fb edge came 244 ps (one tank cycle) early at ss, because a held operating point does not repeat the start-up run's. The transistor run now takes its start-up run's own attempt, with the bias cell held as there and every other node seeded from the start-up run's operating point.

The loop bench then ran at tt, ss and ff side by side (the same commands, schematic except for the extracted prescaler) and met every loop row. Its transistor runs repeated their start-up runs' first fb edges within 0.05 ps (first errors 99.997, 99.951 and 99.962 ps against 100 ps), and none needed a second attempt. The ss bench's CPU-seconds fell to 382 in its two start-up runs and 651 in its transistor run, and its wall time to 18.1 minutes with the other two corners running beside it.
