# Noise: the linearity check of the kicks failed on the series' own error

In the first model bench run at ss with the noise estimate, the impulse sensitivity run of N = 32 stopped with "kicks of 20 fC depart 5.6% of the peak sensitivity from those of 10 fC". Read back from that run's waveforms, the six 20 fC kicks scaled the series fitted to the twenty 10 fC kicks by 1.002 (0.993 to 1.003 over both runs at ss and 4 or 6 harmonics), while single kicks departed from it by up to 5.6% with both signs, largest where the sensitivity changes fastest. Cause: the check took the largest departure of any one larger kick from the 13-term series, which is mostly the series' error between the 20 phases it was fitted at, not a nonlinear phase response. Fix: the larger kicks are judged as a whole by the least-squares factor by which they scale the fitted series, which must lie within 5% of one; the bench prints that factor.
