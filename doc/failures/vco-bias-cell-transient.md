# Oscillator bench: transients stop with the bias cell in them

With the bias cell in the bench, the operating point of a tuning point did not converge, and once the bias cell's nodes were seeded from its own operating point, some transients stopped at their second step with "timestep too small" in the bias cell's supply detector transistors (xqvcc, xqvdd), which sit in deep saturation at 2 µA. Which points stop depends on the tuning voltage, the first step and reltol in no regular way, and the same decks run with an ideal reference. The bench now seeds the bias cell's nodes, and runs a point that stops so again with another reltol and first step, up to six settings, each of which moves the frequency by under 0.1 MHz. The AC run of the vtune capacitance leaves out the buffers' loads, whose presence kept its operating point from converging. The retries take the bench past its 10 minutes of CPU at tt, so the cause in the bias cell still needs a fix.

Fix: the supply detectors no longer saturate (see the bias note on the detectors). After that change the seed itself made the operating point fail at tt (band 2 at 0.775 V stopped at its initial point in xbias.xq1 with the seed, and ran without it), so a point's first attempt now starts without the seed, and the seed and the other settings serve only as retries.
