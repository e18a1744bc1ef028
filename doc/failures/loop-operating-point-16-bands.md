# Whole loop without an operating point at ss after the 16-band oscillator

With the 16-band oscillator the loop bench's start-up run at ss (band 1, schematic, extracted prescaler) found no operating point in any of its five attempts. Dynamic gmin, true gmin and source stepping all failed, and every node came out as nan. The same run converged at tt and ff, and at ss with the old oscillator and either pump. The oscillator's own bench, with the bias cell, the oscillator, the coil and its next stages, converged at ss in the same corner header, seeded or not, at band 1 too.

Cause: the whole loop's operating point was found with only the bias cell held or seeded. The new oscillator adds an npn copy of the reference current, a cascoded pmos mirror on vcc, a tap string and three 400 kΩ filters with bypass switches, and gmin stepping over the whole loop no longer found its way through them at ss. Seeding the oscillator's nodes as well (.nodeset) did not help. An op-only copy of the deck is no guide here, because without the transient ngspice drops the .ic on vtune and vctrl and reports vctrl floating at every corner.

Fix: the whole loop's runs take the bias cell's and the oscillator's nodes, and their nets inside the pll (the reference currents and the oscillator outputs), from the vco bench's operating point at the run's own band and vtune, and hold them through the operating point (.ic, released at the first step). Short runs of the ss and tt start-up decks (2 ps into the transient) converged with them held.

A first version also held every bench net that the pll has by name, vtune and bias_ok among them. Those are ports of the pll instance, not nodes inside it, and with them the start-up run lost its operating point at tt as well, so only the bias cell's and the oscillator's own nets inside the pll are held.

With the operating point found, the ss start-up run met a second problem. The counters' power-up gave fb edges at 0.76 and 3.90 ns, both before the oscillator had settled, and a ref edge cannot clear the second one, 3.1 ns after the first, within a 125 MHz reference. The start-up run now clears the first early edge with a ref edge as before, and when the next edge is early too it is made again with the counters' supply raised at that instant, so the first count starts after the oscillator has settled. The transistor run repeats the same start.
