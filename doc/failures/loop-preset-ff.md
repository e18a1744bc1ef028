# Loop: the preset search stopped at ff on a disturbed start-up run

In the loop bench at ff (band 5, .ci/run on a clean clone), the three start-up runs gave 3998.6 MHz at 0.535 V, 4005.8 MHz at 0.563 V and 3932.7 MHz at 0.591 V, and the bench stopped with "the oscillator's frequency does not rise with vtune" although the first run was 1.4 MHz from N fref. Cause: in the third run the counters' power-up gave an fb edge at 4.66 ns, before the 6 ns from which an edge counts as settled; with ref silent that edge set dn, the pump pulled vtune down, and the frequency read before the next edge (12.73 ns) was that of a falling vtune. The bench checked that the frequency rises with vtune before it kept a run within the tolerance. Fix, not yet made: keep a run within the tolerance before any check on the others, and read a start-up run's frequency only in a span in which up and dn were both low, leaving out a run whose span holds a pump pulse. Until then the loop rows at ff stand in signoff/pending.
