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

This is not fixed yet. Because a different sample fails after every small change in the circuit, a seed that suits one corner is not enough. The bias cell's nodes must be seeded from its own operating point at each corner and sample, as the oscillator benches do.
