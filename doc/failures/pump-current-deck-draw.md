# Pump bench: current table from another mismatch draw

In mismatch sample 1 at ss, the expanded netlist of the pump bench's current deck gave the down source xnsb a threshold shift of −0.186 mV, while the charge runs of the same sample gave it +0.426 mV (ngspice listing of both decks, schematic). The kit draws each device's mismatch in netlist order, and the current deck lacked the detector and the clock resistors and held an extra oscillator reference load ahead of the pump, so its up and dn currents and their mismatch belonged to another pump than the skew. The current deck now holds every kit device ahead of the pump as the charge runs do, with the detector's outputs left open and the oscillator's reference load after the pump, and both decks give xnsb +0.426 mV.
