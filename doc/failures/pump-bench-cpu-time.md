# Pump bench: CPU time of each sample

The pump bench ran its zero-charge searches on runs of one and a half reference cycles (a settling cycle, then the measured cycle) at a fixed 2 ps step, started each search at zero skew with the code's nominal current as the slope, and spent one more run on the device voltages. On this machine it took 151 CPU-seconds for the nominal tt run and 173 for mismatch sample 1 at ss, with a 0.9 pF capacitor standing in for the oscillator, and loading vtune with the oscillator makes every run dearer. A settled second cycle and the first cycle after the operating point differ by under 0.01 fC of net charge (0.05 ps of skew), because the quiet state before the first edge is the operating point itself, so each run is now one cycle from 2 ns before the rising edge. The step is left to the truncation-error control with tight tolerances (trtol = 1, reltol = 1e-4, chgtol = 1e-16, at most 50 ps), which keeps it small only around the edges: against a fixed 1 ps step over a settled second cycle the net charge moved by under 0.008 fC at tt, ss and ff, at both window ends, with about a tenth of the points. Each search takes its first slope from the pump's own up or dn current at that end, measured in the same bench by a DC sweep, so two runs and a confirming third usually find the skew to 0.1 ps, and every run saves the detector's and pump's nodes, so the device voltages need no run of their own. With the oscillator on vtune, the nominal runs and five mismatch samples at tt, ss and ff took 43 to 97 CPU-seconds each, 65 on average.
