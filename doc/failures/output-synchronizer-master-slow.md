# output_buffer: first synchronizer stage too slow in an ss mismatch sample

Once the output bench reached every operating point, the gate case with trim from vdd of ss mismatch sample 2 gave a single pulse on clk_out, and that pulse came after clk_en fell (output bench, ss, sample 2, schematic). The gate did not open during the burst, so output_post refused the case with "1 pulses while clk_en is high, 3 needed".

In that case the trim was still settling from vdd (0.62 V at 36 ns against about 0.59 V running), and the local clock was high for only 0.39 ns of each period (36.89 to 37.28 ns). The master node of the first flip-flop, behind its minimum pass gate and the 10 fF nmos and 10 fF pmos loads, crossed vdd/2 only at 37.10 ns and fell back at 37.27 ns as the pass gate closed, because the keeper had not yet taken the new level. This repeated for four periods, so sync rose near 40 ns instead of one period after clk_en (36.25 ns), and q rose only after clk_en had fallen.

The master and late_master loads had been added against the kicks past the rails (see the note on gate and flip-flop nodes kicked past the rails), so two changes were tried against them.

| Change | Result |
|---|---|
| master and late_master pass gates 2 µm each, loads kept | master settled, but the wider gates loaded clock, whose edge then came about 70 ps after clock_b's. The slave stage reached only 0.77 V while clock was low, so q did not fall after clk_en fell and gated_edges was 4 in the nominal run and in samples 1 and 4. At the cold supply crossing slave fell 81 mV below ground in that skew (output bench, ss, nominal and five samples, and slow_cold at −40 °C, vcc 2.375 V and vdd 1.26 V, schematic, in runs that also carried the threshold switch of the note on threshold over vdd at the start of the cold record). |
| pass gates kept at minimum, master and late_master loads halved to about 5 fF nmos and 5 fF pmos (1 µm by 0.5 µm) | gated_edges 0 in the nominal run and in every ss sample. In sample 2 the gate case with trim from vdd opens at 38.9 ns for clk_en at 36.24 ns, and the largest lv voltage is 1.264 V at ss (output bench, ss, nominal and five samples, schematic). |

The second change is kept, because it leaves the clock's load as it was. Master and late_master are then kicked 42 mV past the rails at the cold supply crossing, against 28 mV with the 10 fF loads (output bench of the crossings, slow_cold at −40 °C, vcc 2.375 V and vdd 1.26 V, nominal, schematic), and the largest lv voltage at ff is 1.3157 V in the nominal run and at most 1.3165 V in the five samples (output bench, ff, schematic).

Once sample 2 runs through, its duty case misses the duty_cycle row with 52.60 %. The trim is still settling in the 43 to 54 ns window, where the high time falls from 546 to 509 ps over the 11 periods (output bench, ss, sample 2, schematic). The circuit before this change gave the same waveform (541 to 507 ps) in the same sample, where the bench stopped at the gate case and never reported the duty cycle.

The same slow master also stopped the crossing slow_cold (ss, −40 °C, vcc 2.375 V, vdd 1.14 V): before this change its gate case with trim from vdd gave no pulse while clk_en was high (output bench of the crossings, slow_cold, nominal, schematic). With the smaller loads the gate opens at 38.44 ns, but the trim is still settling there and trimmed's high time is 394 ps in the first pulse and 399 ps in the second, so output_shortest_pulse_ps reads 393.8 ps against its 400 ps minimum. The pulses are whole, so this is the trim's settling after the preset at that corner, not the gate.

Neither is fixed yet.
