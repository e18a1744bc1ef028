# monitor bench: sweep too fast for the comparators

The first monitor bench swept vtune across the rails in 20 µs (60 mV/µs), and each threshold read 6 to 9 mV apart between the rising and the falling sweep at tt, ss and ff with mismatch seed 1. The split is the comparators' delay, not hysteresis: the first-stage output carries the second stage's gate (about 60 fF) at a resistance of several megaohms. The sweep now takes 100 µs each way (12 mV/µs), which brings the split to between 1 and 2 mV at a cost of 8 s of CPU time a run.
