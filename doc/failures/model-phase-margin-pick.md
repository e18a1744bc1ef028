# Loop model: margin and bandwidth taken at the wrong tuning voltage

The first model bench (schematic block runs) printed a least phase margin of 62.9 to 63.1° at tt, ss and ff while the crossover spanned 1.76 to 3.35 MHz, which looked like a margin read at one frequency. The filter's AC run was not at fault: a fit to the tt impedance gave C1 = 45.0 pF and R = 10.95 kΩ, its interpolation at 20 points a decade moves the margin by 0.03°, and the model adds no detector or pump delay. Read back from the tt run, the least margin came from band 0 between 0.25 and 0.425 V (2.44 MHz at N = 31), not from the loop with the largest bandwidth, which kept 65°. That segment took the filter measured at 0.25 V, where the varactor node is 1.38 pF against 0.41 pF at 0.95 V, and every segment took one pump current averaged over the window (198 µA), while the pump gives 172 µA at 0.25 V and 211 µA at 0.95 V. Near the filter's phase peak the margin hardly moves with the crossover, which fits a margin of about 63° at every corner (the first ss and ff runs were not read back). The bench now measures the pump current and the filter impedance at the middle of every tuning segment and takes each segment's loop there. The model bench then gave 1.71 to 3.34 MHz with a least margin of 64.2° at tt, 1.67 to 2.91 MHz with 64.1° at ss, and 1.65 to 3.57 MHz with 63.7° at ff. The least margin now sits in band 0 near 0.5 V, at crossovers of 2.77 to 3.10 MHz, and following the pump current over vtune widened the bandwidth's spread.
