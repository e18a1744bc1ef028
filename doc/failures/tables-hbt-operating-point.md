# Sizing tables: npn13G2 operating points at 125 °C

The first npn13G2 table swept vbe to 1.15 V and ran an ac analysis at every point. At ss (125 °C) one of those ac runs stopped with "Transient op failed, timestep too small", after a singular matrix at the device's internal base and substrate nodes and a NaN in the self-heating temperature limiter, so make tables failed at ss while tt and ff ran. Each ac run in ngspice solves its operating point from the start, unlike a dc sweep, which steps from the point before. The fix has two parts. A dc sweep now runs first and the ac runs are made only at the base voltages whose collector current lies in the table's range (0.01 mA/um² to 3 mA), and every node of both decks carries a 1 TΩ shunt (.options rshunt). With the shunt every ac run converged at tt, ss and ff. At tt the table's ft and key figures were the same to five digits with and without the shunt, and at ss, within the table's range, the collector currents moved by under 0.01% and the base currents by under 0.3% (vce 1.5 V, lowest rows).
