# Loop: counters loaded with a program count they cannot hold

The first transistor start-up run at tt (band 2, vtune 0.6 V) gave no fb edge in 15 ns although the oscillator swung 1 V and the prescaler divided. The loop deck split N = 32 as P = 8, S = 0, and the three program bits read 8 as 0, so the program counter never reached its terminal state. The counters take P = 7 and S = 0 to 4 (N = 4P + S, as the architecture sets), so the deck now loads P = 7 and S = N - 28 and refuses any N outside 28 to 32 (tests/test_loop_runs.py). The same start-up run then gave its first settled fb edge at 6.95 ns.
