# Noise: no operating point for the prescaler at its switching point

The divider stages of the noise runs take each stage's output noise from a .noise run at a DC operating point where its output sits at the crossing. The first cut held the whole prescaler there, ff2's slave transparent under a static clock and ff2's master outputs forced equal by two bench sources. In the development runs at tt (schematic, bias cell with the other shares of iref_cml drawn by npn reference devices) the operating point did not converge with the default solver: dynamic and true gmin stepping, source stepping and the transient operating point all failed, with ngspice reporting a NaN in an HBT's temperature node. Holding ff1 and ff3 in one state, seeding only the latches, drawing the shares by rppd, and a .nodeset of every node from the same deck's operating point under KLU (which converges at once but breaks .noise) did not help either: in the first model bench run at tt with the noise estimate the prescaler deck still failed, so no jitter total was given. Cause: with the output latch forced to its crossing, the rest of the prescaler (two more flip-flops and two gates in a loop through q2 and q3) keeps latches whose hold pairs have a loop gain above one, so the deck has several DC states and none that Newton finds from the supplies. Fix: the deck no longer holds the whole block. It takes ff2's slave latch alone with its q2 followers and the clock followers, built from the prescaler's own device lines in the netlist, with the data inputs driven by bench sources through the master's own 1 kohm load resistors and the tail mirrored from the bias cell's iref_cml. That latch has one DC state when transparent, and the deck converges by dynamic gmin stepping on the default solver at tt. The divide_by_two and the output buffer's CML front are taken the same way. The master, the gates and the other flip-flops are left out, because their outputs have settled before the clock edge that the output latch makes.
