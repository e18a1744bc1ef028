# Pump: charge lost at the switch crossover

With detector outputs of equal rise and fall, both switches of a pair were briefly off at each transition. The source's drain node then moved by up to 0.1 V, and when the output switch closed it settled that node from vctrl. At the high end of the window this took more charge through the down side than the up side, and the pump bench flow gave a zero-charge skew of 21 ps at ss and 11 ps at tt (schematic, ideal reference, no mismatch). Wider NMOS switches did not help. The detector's output drivers are now skewed so that each pair makes before it breaks: fast rise and slow fall for the NMOS switch gates (dn, dn_b), fast fall and slow rise for the PMOS ones (up, up_b). The same runs give 11 ps at ss, 6 ps at tt and 1 ps at ff.
