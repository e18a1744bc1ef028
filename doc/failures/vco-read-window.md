# Oscillator bench: a read window too short for the slowest band

To cut the bench's cost, each run was shortened to a 2 ns settle and a 1.25 ns read. Band 15 near 3.7 GHz then gave only four rising zero crossings in the read window, one short of the five the frequency read needs, and the run failed (scratch run, tt). Cause: 1.25 ns holds 4.6 cycles at 3.7 GHz, and fewer at ss, where the slowest band runs at 3.46 GHz. Fix: the read stays at 1.5 ns (5.2 cycles at 3.46 GHz) after a 2.25 ns settle, which reads within 0.4 MHz of a read from 6 to 10 ns in bands 0 and 15 at the window's ends (tt).
