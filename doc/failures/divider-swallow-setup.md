# Divider: N = 32 divided by 31 at ss

In the first counters the terminal count was decoded from the program counter's state and drove six gates, and the modulus register's input came three gates later. At ss with a 5.0 GHz input and N = 32 the path from the counters' clock to that input took 740 ps of the 800 ps prescaler cycle, so the register resolved late and mc reached the modulus gate 36 ps after the deciding clock edge. One swallow cycle was lost in every fb cycle and the count was 31 (scratch run of prescaler, converters and counters with an ideal reference, ss, schematic). The terminal count was then made a register of its own, two gates ahead of the modulus register. In the present counters the terminal state is decoded by a NAND4 and a clocked inverter, which settle within the low phase, and the modulus register takes the load in its first stage, so the path from a register output to the modulus register's input is four gates long.
