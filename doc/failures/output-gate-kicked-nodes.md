# output_buffer: gate and flip-flop nodes kicked past the rails

The first gated output_buffer passed every figure of the output bench at tt but one: lv_max_output was 1.381 V at xmngate_clock (output bench, gate case with trim from 0 V, tt, schematic). The series node gate_mid of the gate's nand floated once q fell and was kicked 0.18 V below ground, so the upper nmos saw vdd plus the kick. The nand stack in the flip-flop and the nor that makes q behaved the same way when enable fell: master_mid reached −0.175 V and q_mid 1.437 V at ff. Each floating stack node now has a device that holds it while its gate input is off (xmpgate_mid, xmpmaster_mid, xmnq_mid and their copies in the second stage).

The pass-gate flip-flop then set the figure: master, slave and the local clock overshot the rails by 0.04 to 0.11 V at tt. About 10 fF of MOS capacitance on master and slave and on clock and clock_b took the largest voltage at ff from 1.437 V to 1.327 V (output bench, ff, nominal, schematic). Larger clock inverters made it worse (1.363 V), because their own Miller kick grew with them. The remaining excess at ff is the Miller kick of trimmed on the copy's nand output.
