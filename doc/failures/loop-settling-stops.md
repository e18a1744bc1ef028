# Loop: the settling run stopped at its operating point and at the first fb edge

In the 2 ps comparison run at tt (schematic) the settling run failed on all five settings of its attempt ladder: four stopped at the operating point (gmin and source stepping failed, the transient operating point gave timestep too small) and the fifth, with the default solver, stopped at 2.9 ns with timestep too small at the disabled oscillator's transistor. The 1 ps run before it had run the same deck, but for a fb edge sharpness of 22.0502 against 22.0473, at its first setting. Cause: the settling deck lacked the larger iteration limits (itl1 and itl2 of 1000) that the transistor deck has for the detector's registers, and with a 200 ps maximum step the run steps onto the first fb edge and cannot converge. With the limits, the operating point was found in all six op runs tried (tt, ss and ff, different edges and lock voltages), but at 200 ps four of nine decks still stopped at the first fb edge, near 2.89 ns, whether with the trapezoidal rule or with gear. Fix: the settling deck sets itl1 and itl2 to 1000 and its maximum step to 100 ps, at which none of the nine decks stopped.
