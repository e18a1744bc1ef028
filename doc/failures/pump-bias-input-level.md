# Pump: reference input below the bias's range

The pump's diode at 6.25 µA a finger sat at 0.304 V at tt, 0.286 V at ss and 0.294 V at ff (pump bench runs, schematic), while the bias holds its currents only for receiving nodes from 0.3 V to 1.3 V. A second diode-connected NMOS now sits above the mirror diode, which lifts iref_pump to 0.75 to 0.84 V at the three corners without changing the mirror.
