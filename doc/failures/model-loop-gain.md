# Loop gain with 2π counted twice

The open-loop gain was first written as Icp·Z·Kvco·2π/(N·s) with Kvco in Hz/V. The detector gives Icp/2π per radian and the oscillator 2π·Kvco rad/s per volt, so the two factors cancel and G = Icp·Z·Kvco/(N·s). With the extra 2π the designed filter crosses at 8.3 to 9.6 MHz with 40 to 49° of phase margin, against 1.88 to 1.99 MHz and 67 to 72° without it. The model keeps the detector and oscillator gains as separate factors, and a test holds the crossover of the second-order loop to its hand formula.
