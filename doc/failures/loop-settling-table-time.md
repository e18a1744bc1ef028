# Loop: the settling run's table repeated a time point

A loop bench run at tt (the 1 ps comparison run, schematic) finished its settling run over 3.25 µs, and the bench then stopped reading it with "time does not increase": three rows at a breakpoint near 1.346 µs all read 1.34605000e-06 s. Cause: wrdata prints eight significant digits by default, so time points a few femtoseconds apart print as one instant. Fix: every loop deck sets numdgt to 12 before wrdata (a test checks the three decks), and the next run at tt read its table.
