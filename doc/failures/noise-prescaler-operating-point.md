# Noise: no operating point for the prescaler at its switching point

The divider stages of the noise bench take each stage's output noise from a .noise run at a DC operating point where its output sits at the crossing. For the prescaler that point is ff2's slave held transparent by a static clock, with ff2's master outputs held equal by two bench sources. In the development runs at tt (schematic, bias cell with every other share of iref_cml and iref_output drawn by npn reference devices or by rppd resistors) the operating point never converged: dynamic and true gmin stepping, source stepping and the transient operating point all failed, with ngspice reporting a NaN in an HBT's temperature node. The same deck converges when iref_cml feeds the prescaler alone, but its reference device then takes 250 µA in place of 100 µA, so that point is not used. The cause is not found. Holding ff1 and ff3 in one state, seeding the latches from the converged point, moving the resistive shares by 2% and leaving the bias cell unseeded did not help. Until a point is found, the bench reports every other source of that run and fails with no total, as a source it cannot estimate must not be dropped from the sum.
