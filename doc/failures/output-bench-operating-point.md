# output bench: operating point of the whole bench in some mismatch samples

The duty case takes its operating point with enable low, and in ss mismatch samples 2 and 3 it failed in the bias cell (xbias.xq1). Dynamic and true gmin stepping, source stepping and the transient operating point all stopped, so the duty cycle was not measured at ss. In the same samples the transient operating points also failed at random: in sample 2 the duty case's own transient, and in sample 3 both gate cases (output bench, ss, schematic).

Scratch operating-point runs of those two samples showed no start that converged for both:

| Start | Sample 2 | Sample 3 |
|---|---|---|
| seed on xbias.base alone, enable low | failed | failed |
| seed on the core's 14 nodes, enable low | failed | converged |
| seed on every node of the bias cell, enable low | failed | converged |
| seed on every node of the bias cell, enable high | converged, and so did the transient | converged, then the transient's operating point failed |
| more gmin and source steps, more iterations, gear, or the integrator's floating nodes seeded | failed | not run |

The capacitors added against the gate's kicks then stopped the duty case of ff mismatch sample 1 at 51.75 ps with too small a time step in the bias cell, in signoff runs and in a scratch run of the same deck, and the second gate case of ff sample 5 at its first time point. In that run, every case of ss samples 2 and 3 failed (output bench, ff and ss, nominal and five samples, schematic). The same deck ran through with gear integration, and with trap when it was stopped at 0.4 ns, so the failure depends on the step sequence and not on the circuit's state.

A seed on the bias cell's nodes alone, taken from an operating point of the bias cell on the bench's reference loads in the same corner and sample, was not enough: ss samples 2 and 3 still failed the duty case's operating point with trap and with gear.

Fix: the output bench is now a command bench (benches.output) that builds the start of each case in three runs of the same corner and sample:

1. The bias cell alone on the bench's reference devices, with a meter on each output line, gives its node voltages and its four output currents.
2. The bench with the bias cell's outputs held at those currents by current sources runs the case's own schedule up to its first analysis. The duty case takes an operating point there. A gate case takes one transient step instead, because only a transient's operating point holds the .ic nodes, and the nodes are read at its first point.
3. The case itself runs with a .nodeset of every node, from the second run, and of the bias cell's nodes, from the first.

The current sources appear only in the run that finds the start, never in a measured case. A case that still stops at its operating point or first steps is run again with gear integration. With this start, the duty case and both gate cases of ss samples 2 and 3 reached their operating points with trap (scratch runs of benches.output with the signoff header of each sample, schematic).
