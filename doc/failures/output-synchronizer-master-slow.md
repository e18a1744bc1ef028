# output_buffer: first synchronizer stage too slow in an ss mismatch sample

Once the output bench reached every operating point, the gate case with trim from vdd of ss mismatch sample 2 gave a single pulse on clk_out, and that pulse came after clk_en fell (output bench, ss, sample 2, schematic). The gate did not open during the burst, so output_post refused the case with "1 pulses while clk_en is high, 3 needed".

In that case the trim was still settling from vdd (0.62 V at 36 ns against about 0.59 V running), and the local clock was high for only 0.39 ns of each period (36.89 to 37.28 ns). The master node of the first flip-flop, behind its minimum pass gate and the 10 fF nmos and 10 fF pmos loads, crossed vdd/2 only at 37.10 ns and fell back at 37.27 ns as the pass gate closed, because the keeper had not yet taken the new level. This repeated for four periods, so sync rose near 40 ns instead of one period after clk_en (36.25 ns), and q rose only after clk_en had fallen.

This is not fixed yet. The master and late_master loads were added against the kicks past the rails, so the pass gates must be sized against those loads at ss, and the kicks checked again at ff and at the cold supply crossing.
