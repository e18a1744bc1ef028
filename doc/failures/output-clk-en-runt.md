# output_buffer: clk_en caught mid-edge cut the last pulse

With one flip-flop between clk_en and the gate, the last pulse of a gate case at ss was 259 ps long (output bench, gate case with trim from vdd, ss, nominal, schematic). clk_en fell over about 300 ps from the controller's buffer and its 200 µm of wire, and master, loaded with 10 fF, was still at 0.52 V when trimmed fell. The slave took the mid level, q fell slowly through the next high time of trimmed and cut that pulse.

Fix: a second flip-flop on the same falling edge takes the first one's output, so a first stage caught mid-edge has a whole period to settle, and only the second drives the gate. The gate then closes one or two periods after clk_en falls, and output_post allows the pulses that start within two periods of the fall.
