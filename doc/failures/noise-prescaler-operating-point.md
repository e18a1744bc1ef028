# Noise: no operating point for the prescaler at its switching point

The divider stages of the noise bench take each stage's output noise from a .noise run at a DC operating point where its output sits at the crossing. For the prescaler that point is ff2's slave held transparent by a static clock, with ff2's master outputs held equal by two bench sources. In the development runs at tt (schematic, bias cell with the other shares of iref_cml and iref_output drawn by npn reference devices) the operating point did not converge with the default solver: dynamic and true gmin stepping, source stepping and the transient operating point all failed, with ngspice reporting a NaN in an HBT's temperature node. Holding ff1 and ff3 in one state, seeding only the latches, and drawing the shares by rppd did not help, and KLU, under which the same deck converges at once, cannot be used because it breaks .noise. Fix: every CML stage deck first finds its operating point under KLU and prints every node, and the noise deck, on the default solver, starts from a .nodeset of all of them; a deck whose point still cannot be found leaves its stages unestimated, and the bench then fails with no total.
