# Noise: the impulse sensitivity read from kicks that missed a third of the cycle

With the 16-band oscillator, the impulse sensitivity runs gave kicks of 20 fC 1.066 times the sensitivity of those of 10 fC at tt (N = 31, band 10 at 0.85 V), and 0.975 at ff with the bound of 5% barely held (scratch runs of the model's isf_run, schematic, extracted prescaler). Halving the kicks to 5 and 10 fC made it worse (1.072 at ff), because the crossing fit's residual of 9 fs then weighs twice as much against each shift. Read back, the single shifts of the 10 fC kicks scattered by up to 10% from kick to kick with six cycles between kicks, three of them left out while the amplitude recovers. With ten cycles between kicks the tt run gave 0.995. At ff the same spacing gave 0.305: the kicks are spaced on N fref, the lock point comes from a band's curve at three tuning voltages and ran about 6 MHz off, so over ten cycles each kick slipped by 0.016 of a cycle and the twenty kicks covered only 0 to 0.64 of it. The series was then fitted over two thirds of the cycle and judged at phases outside them. Fix: ten cycles between kicks, and a run whose smaller kicks leave a gap of more than two of their steps in the cycle is repeated once on the period that it measured. The ff run, repeated so, gave 1.000 with a largest gap of 0.05 of the cycle, and the tt run 0.995 without a repeat. The bound of 5% is unchanged.
