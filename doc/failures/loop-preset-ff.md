# Loop: the preset search stopped at ff on a disturbed start-up run

In the loop bench at ff (band 5, .ci/run on a clean clone), the three start-up runs gave 3998.6 MHz at 0.535 V, 4005.8 MHz at 0.563 V and 3932.7 MHz at 0.591 V, and the bench stopped with "the oscillator's frequency does not rise with vtune" although the first run was 1.4 MHz from N fref. Cause: in the third run the counters' power-up gave an fb edge at 4.66 ns, before the oscillator had settled; with ref silent that edge set dn, the pump pulled vtune down, and the frequency read before the next edge (12.73 ns) was that of a falling vtune. The band runs behind the search also read the tank slow by their 4 ps step, so the fitted lock voltage ran 5.8 MHz fast at the transistor run's step. Fix: the search is gone. One start-up run is made at the transistor run's step, at the lock voltage of the chosen band's curve corrected from 4 ps to that step by (ωh)²/12, and its free-running frequency is read only over the 2 ns before its first fb edge, where up and dn must both be low and the two halves must agree within 1 MHz. An edge that fails this is taken as a power-up edge, and the run is made again with a ref edge that reaches the detector with it and clears it; a run more than 5 MHz from N fref is made again once at a vtune corrected on the band's gain, without that clearing edge, because the power-up edge moves with vtune. A start-up run at ff at 0.591 V and 1 ps (band 5, schematic) met the power-up edge again at 4.659 ns; the run with the clearing edge read 4012.42 MHz over the 2 ns before the settled edge at 12.633 ns, and at the corrected vtune the first fb edge came at 7.625 ns. In the loop bench at ff (2 ps step, schematic) the one start-up run read 4002.58 MHz at 0.5529 V, and the transistor run gave 32 tank cycles in each of ten cycles and a correction of the right sign.
