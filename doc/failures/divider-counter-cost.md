# Counters: more than half of the loop's simulation time

The first counters held 261 sg13_lv devices: nine TSPC registers (three program bits, a terminal count register, three swallow bits, the modulus register and an fb register) and about 130 devices of next-state logic in separate gates. In the closed loop on transistors a 1 ns stretch took 26 CPU seconds with them and 11.5 without them, and the counters alone, clocked at 1 GHz, took 19 to 24 CPU seconds for 1 ns at 1 ps steps (two runs of a scratch deck of the counters with a pulse source as the clock, tt, schematic). The counters now hold 110 devices in six registers whose next-state logic sits in their own first stages. The low program bits count in a Johnson code and the swallow bits count down in binary, fb is the program counter's high bit, and a load enters each register's second stage through a branch, so no multiplexer is needed. The same deck now takes 3.0 to 4.9 CPU seconds, run alongside the old one at the same load.
