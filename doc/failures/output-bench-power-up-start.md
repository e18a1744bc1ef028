# output bench: gate cases could not start from power-up as planned

The gate cases start with the trim at 0 V and at vdd, held by .ic. Three parts of that start failed.

- The operating point leaves the dividers' latches balanced under a still input, and they fall into a state about 0.24 ns later. The step reaches threshold through the coupling capacitor while trim is still at the rail: xmp1 saw 1.49 V at tt and xmn1 1.41 V at ff. Power-up never has that order, because the dividers settle only once the bias is up, microseconds after the preset has brought trim to mid-range.
- Holding the latches in one state by .ic stopped every gate case at ff at its first transient point in the bias cell (xbias.xq1), whichever divider nodes were held and with KLU, more Newton iterations or a smaller first step. A .nodeset of the same nodes was lost when the operating point fell back to gmin stepping.
- With enable low at the operating point, the preset drives against the held trim, and the first step failed in the bias cell in two of five tt mismatch samples.

Fix: the operating point is taken with enable high, enable falls at 0.2 ns, and the gate cases' records start at 3 ns, once the latches' kick has decayed (output bench, tt, ss and ff, schematic). The stopped input then still spans 3 to 18 ns with enable low from 0.25 ns and high from 15 ns.
