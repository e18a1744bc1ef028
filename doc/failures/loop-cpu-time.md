# Loop: the loop bench took 53 to 60 minutes a corner

In the CI run of the loop bench on a clean clone, the bench took 53 minutes at tt and 60 at ss, with about 1,900 CPU-seconds in the transistor run at a 1 ps step, 1,270 to 1,550 in three start-up runs of 15 ns at the same step, 615 to 1,300 in the block runs (all eight bands at three tuning voltages and the chosen band at two more, the vtune capacitance, four pump codes and the filter at three voltages) and about 450 in the settling run. Cause: the preset search ran three start-up runs a round where one serves, and the bench measured every block as the model bench does although its runs read only the chosen band, the reset pump code and the filter near the lock voltage. Fix: one start-up run (made again only for a power-up fb edge or a frequency more than 5 MHz from N fref), the bands run only as band search reads them at vdd / 2 (four runs), the chosen band at the other four points of the window, one pump run and one filter run at the lock voltage, and a step of 2 ps in the transistor run and its start-up run. The 2 ps step was taken after two loop bench runs at tt (band 2, schematic) from start-up runs within 2.7 MHz of N fref: at 1 ps and 2 ps the counts were 32 in each of ten cycles, the corrections had the right sign, the correction charge was 135.6 and 132.0 fC (2.7% apart), the phase change less the free-running drift −58.0 and −56.7 ps (2.2% apart), the drift −5.42 and −5.24 ps a cycle, the errors 100.0 to −12.2 ps and 100.0 to −9.1 ps, the power 35.26 and 35.25 mW, and the transistor run took 1,009 and 656 CPU-seconds. With a 2 ps step the bench then took 1,065 CPU-seconds and 12 minutes at tt, 1,058 and 12 minutes at ss, and 1,240 and 16 minutes at ff (signoff sim, schematic, load average about 4 on 8 cores), of which the transistor run took 534, 464 and 725, the start-up run 150, 173 and 208, the settling run 313, 280 and 246, and the block runs 68, 142 and 62.
