# Loop: the transistor run starts 49 ps from lock, not 100 ps

In the CI run of the loop bench the transistor run repeated its start-up run exactly up to the first reference edge (first fb edge at 6.733 ns at tt in both), but its first phase error was 49 ps at tt and 26 ps at ss, not the 100 ps aimed at. Cause: the bench placed the reference source's edge 100 ps plus 40 ps ahead of the fb edge, taking 40 ps for the kit buffer that drives ref, while the buffered ref crossed mid-swing 91 ps after the start of the source edge at tt (6.684 ns against 6.593 ns). Fix: the bench now measures that delay at the corner in a 2 ns run of the same source, buffer and load (the detector's ref input, its outputs and wire loads as in the top level) at the transistor run's step, and places the source edge by it. The delay read 91.0 ps at tt, 113.7 ps at ss and 76.9 ps at ff, and the transistor run's first error was then 100.0 ps at all three corners (loop bench, 2 ps step, schematic).
