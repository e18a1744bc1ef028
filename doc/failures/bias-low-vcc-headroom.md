# Bias: outputs rose at low vcc at ss

With narrow diode-side cascodes, the ptat and ctat diode devices left saturation as vcc fell while the output mirror devices did not, so at ss the outputs rose by 7.5% at vcc = 1.8 V instead of falling (DC sweep of vcc, schematic). The diode-side cascodes now run at the output cascodes' current density on the same tap, so the diode and output mirror devices see nearly the same drain voltage, and at ss the outputs stay within 1% of final down to 2.0 V.
