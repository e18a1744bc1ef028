# Counters: partial loads at ss

In the first version of the present counters the load came from a clocked gate with five PMOS in series, the clock and the four terminal-state inputs. At ss with a 5.0 GHz input it reached only 0.76 V by the clock edge, and the loaded registers' outputs hung between the rails for about 300 ps (scratch run of prescaler, converters and counters, ss, schematic). The terminal state is now decoded by a static NAND4, and the load is a clocked inverter of its output with two PMOS in series. A second fault followed at tt: the rise of mc at the load edge released the NAND4 within 80 ps, the load fell before the 0.5 µm load branches had discharged their second stages, and the high bit stayed low (scratch deck of the counters alone, tt). The branches are now 1 µm wide and the load's pull-down is a 0.3 µm device, so the load stays above half the supply for 120 ps after the edge (same deck, tt).
