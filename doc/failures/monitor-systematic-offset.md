# tune_monitor: systematic offset of a one-stage comparator

Each comparator first drove an inverter straight from its five-transistor first stage. The balanced output of that stage sits at the load diode's voltage (0.35 V in the lower comparator), far from the inverter's switching point near 0.6 V, and with a first-stage gain of about 30 the lower threshold moved 10 mV low in a DC sweep at tt without mismatch. A common-source second stage now follows each first stage, sized to the mirror loads' current density so that its input is balanced at exactly the first stage's balanced output. The systematic offset is now below 2 mV at tt, ss and ff in the same sweep.
