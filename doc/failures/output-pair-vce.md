# output_buffer: input pair and sources at the npn rating

Once the output bench printed the largest collector-emitter voltage of every npn, the output_buffer's input pair reached 1.592 V at ff and 1.600 V in one ff mismatch sample, and its follower current sources 1.586 V at ff (output bench, ff, nominal and five samples, schematic), against the 1.6 V vce rating of the kit's npn13G2 model card. The off side of the pair sees two vbe (follower and pair) less the 0.2 V drop of the shared load resistor, and each source sees the follower's emitter less its own 0.2 V of degeneration, both largest at −40 °C. The shared resistor now drops 0.3 V and the loads swing 0.6 V instead of 0.7 V, which lowers the off side's collector by 0.1 V and leaves the on side's collector, and so its base-collector bias at ss, where it was. A 2 kOhm resistor in each source's collector drops another 0.1 V. The largest vce in the output path is then that of the divide_by_two current sources.
