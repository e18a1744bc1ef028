# Spur bench past its time-out at ff

In the CI run at 06a42e1 (four cores, schematic, extracted prescaler) the spur bench at ff had not finished after 30 minutes. Its four charge runs at the lock voltage (detector, pump, filter and the disabled oscillator as the load, nominal devices) took about 6 minutes each against 7 seconds at tt, and wrote 34 MB each against 0.25 MB. A 1 ns copy of the last charge run stepped at a median of 0.067 ps from the start, with the tank still and no edge yet, and the same with band 0 in place of band 8, so neither the oscillator nor its band sets the step.

Cause: the varactors' rf model. Copies of that run over 0.3 ns, each with one part of the oscillator taken out or changed, gave these numbers of time points (ff, -40 C, vtune 0.63 V; tt gives 83):

| copy | points |
|---|---|
| as in the bench | 4433 |
| oscillator taken out, its reference device kept | 19 |
| varactors and their gate resistors taken out | 19 |
| band bank, followers or varactor groups 3 and 2x taken out | 4138 to 4442 |
| varactor gate taps from fixed sources in place of the copy and its filters | 229 |
| varactors with rfmode=0, the kit's quasi-static model | 19 |
| gear in place of trap | 13009 |
| trtol 7 in place of 1 | 629 |

Every saved node stepped up and down from one point to the next, by picovolts, largest on the varactors' internal drain, source and bulk nodes. With rfmode=1 the kit's nmos is its non-quasi-static model (five collocation points) with gate and bulk resistances, and at ff and -40 C that model held the truncation-error step near 0.07 ps under either integration method.

Fix: the oscillator subcircuit takes a parameter varactor_rf, the varactors' rfmode, 1 unless a bench sets it. The spur bench's charge and ripple runs, where the oscillator is off and only loads vtune, set it to 0. The spur bench at ff then took 197 s (spur -85.44 dBc), and at tt 153 s with -81.48 dBc against -81.87 dBc with the rf model in the CI run at 06a42e1, 0.4 dB less margin (schematic, prescaler extracted). Every run of the running oscillator keeps the rf model.
