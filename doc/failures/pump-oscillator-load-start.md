# Pump bench: charge runs with the oscillator on vtune stop at their first time point

With the oscillator (held off) and its coil on vtune in place of the 0.9 pF stand-in, and the charge runs' tolerances tightened to trtol = 1 and reltol = 1e-4, every ss run at the low end of the window (vtune = 0.25 V, nominal and five mismatch samples, pump bench decks, schematic) stopped at its first time point with "timestep too small" in the bias cell's vcc detector npn (xbias.xqvcc), while tt and ff and the high end ran. At ss the detector's collector sits at 0.39 V against a base at 0.91 V (operating point of the same deck), so the npn is deep in saturation, and a tran step of 0.5 ps (a first step of 5 fs) is more than the solver can take from there. Tran steps of 1, 2 and 5 ps started all 36 runs (tt, ss and ff, nominal and five samples, both window ends). The charge runs now use 2 ps, and a run that still stops is repeated with the bias cell's nodes seeded from its own operating point and then with steps of 1 and 5 ps. At vtune = vdd/2 (spur bench, tt) the first attempt's operating point fails in the bias core instead and the seeded retry runs. The saturated detector itself belongs to the bias cell.
