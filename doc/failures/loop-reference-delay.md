# Loop: the transistor run starts 49 ps from lock, not 100 ps

In the CI run of the loop bench the transistor run repeated its start-up run exactly up to the first reference edge (first fb edge at 6.733 ns at tt in both), but its first phase error was 49 ps at tt and 26 ps at ss, not the 100 ps aimed at. Cause: the bench places the reference source's edge 100 ps plus 40 ps ahead of the fb edge, taking 40 ps for the kit buffer that drives ref, while the buffered ref crossed mid-swing 91 ps after the start of the source edge at tt (6.684 ns against 6.593 ns). The count, the sign of the correction and the power do not depend on the size of the start error, and the bench prints the error it started with. Fix, not yet made: measure the buffer's delay at the corner in a short run of the same buffer and load, and place the source edge by it. Until then the item stands in signoff/pending.
