# Oscillator: tuning voltage stepped within one run

To save the start of each tuning point, one transient per band was tried that steps vtune through the window after a single start. In a scratch run of band 4 at tt (schematic, the bench's loads), vtune was stepped from 0.25 to 0.425 V at 4.5 ns. The vtune node took about 10 ns to come within 3 mV, because the 2 kΩ of R3 drives 1.38 pF of varactor node at the low end of the window, not the fraction of a picofarad expected. Even 17 ns after the step the oscillator ran at 3845.3 MHz against 3847.9 MHz from a run started at 0.425 V, because the step also moves the varactor gates, whose bias taps are decoupled by 5 pF at about 1 MHz and recover over hundreds of nanoseconds. Each tuning point therefore keeps its own run, and the bench's cost is cut by the KLU solver and a shorter settle and read instead.
