# Model bench: bias start-up run stopped at ss

The model bench's bias start-up run (supplies ramped in 100 ns, enable at 400 ns, trapezoidal at a 2 ns step) stopped at ss in the CI run that followed the held ctat follower, with a step too small in the bias core (xq1) 2 ns after the enable edge, at the core's regenerative start. The same deck ran at a 0.5 ns step at tt, ss and ff, and with gear at 2 ns. The run now takes 0.5 ns, about 4 s of CPU time, and falls back to gear.
