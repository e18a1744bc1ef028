# tune_monitor: upper comparator out of headroom

The first upper comparator was an nmos pair driven directly by vtune and the upper threshold, with a diode-connected pmos mirror as its load. At vdd − 0.25 V the pair's common source settled near 0.57 V while the load diode held both drains near 0.61 V, so the pair ran in triode with about 40 mV across it and the first stage had a gain below 1. The upper threshold came out 20 mV high in a DC sweep at tt without mismatch, and 33 mV high in the monitor bench at tt with mismatch seed 1. Matched nmos source followers now shift vtune and the threshold down by 0.33 V before the pair, which keeps the pair saturated at every corner. The pmos-input lower comparator did not need the shift.
