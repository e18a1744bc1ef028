# output bench: run too long for CI

The first output bench ran 350 ns at 5 ps steps and took 283 s of CPU time at tt, too close to the five-minute allowance for each of the fifteen mismatch runs. The bias cell took almost half of each time step, 18.4 s against 10.3 s without it for the same 4000 steps (tt, schematic), although it carries no signal. The correction was made faster (time constant near 25 ns instead of 45 ns), so the bench now discards 120 ns and measures the next 110 periods. A run takes 223 s at tt and 248 s at ss (mismatch samples 4 and 5, schematic), and its duty cycle differs by less than 0.005 points from that of a 260 ns run of the same sample.

The bench with the gated clock runs three transients a run: the duty case to 54 ns and two gate cases from power-up states to 45.3 ns, all at 6.25 ps. With the five mismatch samples and the nominal run of each corner it took 563, 583 and 619 CPU-seconds at tt, ss and ff (`signoff sim signoff/aalis.toml output`, two runs at a time on a machine shared with other work, schematic), 29.4 CPU-minutes against the 16 of the budget. Steps of 10 and 12.5 ps, which would have cut the step count, stopped in the bias cell in mismatch samples (see the note on steps too small at the dividers' first edges), so this is not fixed yet.

As a command bench, each case is preceded by a run that finds its start, and the bias cell's own operating point is taken once a run. A run then took 121 and 126 s of ngspice CPU time at ff (nominal and sample 5, seven ngspice runs each), and the six runs of ss or of ff took about six minutes with two at a time (`signoff sim -j 2 signoff/aalis.toml output`, schematic). That is still over the budget.
