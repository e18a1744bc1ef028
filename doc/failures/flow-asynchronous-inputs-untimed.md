# Flow: bias_ok, tune_low and tune_high left untimed

The first flow run closed with positive slack, but the floorplan step's check_setup listed bias_ok, reset_n, tune_low and tune_high without an input delay and the D pins of the three first synchroniser stages behind bias_ok, tune_low and tune_high as unconstrained endpoints. Cause: the SDC bounded the asynchronous inputs with set_max_delay from the ports alone, and OpenSTA starts no path at an input that has no input delay, so only the recovery checks behind reset_n came out timed. Fix: the four inputs get an input delay of 0 against ref_clk, from which the bound counts. In the next run check_setup warned of nothing, at floorplan and on the final database, and the paths from bias_ok into its synchroniser met the 4 ns bound by 3.7 ns at the slow corner.
