# Pump: static phase error over 40 ps at ss

With the pump codes at 140 to 170 µA, the oscillator on vtune and the detector of the ratings fix, mismatch sample 1 at ss gave a zero-charge skew of 47.1 ps at the top of the window (pump bench, schematic), against 40 ps. Over the five samples the top of the window at ss spread from −15.6 to 47.1 ps around a nominal 18.3 ps, and the bottom from −23.5 to 27.5 ps. The same bench with the first detector gave 12.2 ps nominal at the top and 4.6 to 21.6 ps over its five samples, but a detector with a different device count draws different mismatch for the pump, so the two sets are separate draws, not the same samples. In the failing sample the net charge at zero skew is −6.8 fC at the top of the window, of which −2.6 fC is the nominal part, and at the bottom (−3.4 fC) restoring any one of the detector's resized groups (reset NMOS, register outputs, input inverters, evaluate NMOS, pass-gate PMOS) moved it by 0.3 to 1.3 fC without removing it, so the spread comes mostly from the pump, where a current difference between the main sources and the half-size replica is carried by the off-current buffer, as in the earlier note on the random offset. The pump current of 150 µA against the former 200 µA turns the same charge into a third more skew. The nominal part at the top of the window moves with the buffer's tail current (−1.7, −2.6 and −3.6 fC at zero skew for NMOS tails of 10, 15 and 20 µA, nominal ss), but no tail brings the failing sample under 40 ps, so this row stays open at ss.
