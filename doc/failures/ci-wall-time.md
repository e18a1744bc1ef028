# CI over 40 minutes once every bench ran

The first .ci/run on a clean clone in which every bench ran at every corner (after the model bench's bias start-up fix) took 41.4 minutes and 221 CPU-minutes: 26.6 minutes of rows, then 14.5 minutes of faults. Causes, read from that run's logs and file times:

- The phase_margin fault reran the model bench at tt and ss together and at ff after ss, so two model runs of about 430 s each stood end to end. In each, the 40 oscillator runs of the tuning table took 155 s two at a time, and the oscillator noise estimate spent about 20 s of Python for each N: its log-log interpolation took the logarithm of every tank noise spectrum again for each of its 760 offsets.
- At tt the pump's current decks for codes 0 and 3 stepped gmin at every point of their dc sweep for about 100 CPU-seconds each before they failed and the gentler gmin ramp ran (model bench, in the rows and again in the fault), and the loop bench's code 1 deck did the same for 59 s.
- Since the bias cell holds its ctat follower while the core is off, the loop bench's start-up run at ss failed held (117 s) and free (52 s) before it ran seeded, and its settling run at tt failed held (45 s).
- The loop bench at ff set the rows' length (1,600 s): its transistor run found the whole loop's operating point again from the bias cell's nodes alone, although it repeats its start-up run's circuit exactly; a 20 ps run of the ff start-up deck took 140 to 230 CPU-seconds, nearly all of it the operating point.

Fixes: the model bench runs its tuning table and pump codes four at a time; the interpolation takes the logarithms once and all offsets in one step (the same figures to 2e-16 on a random case); the current decks try the gentler ramp first (the four codes at tt, ss and ff ran in 2 to 7 CPU-seconds, within 2 pA of the plain sweep); the loop's runs try the seeded bias cell first (it ran the start-up and settling decks at tt, ss and ff); and the transistor run seeds every node that reaches a transistor with its start-up run's operating point, which found it in about 2 CPU-seconds at ff and repeated the start-up run's fb edges and tank crossings within 0.05 ps over 15 ns (ngspice, the ff start-up deck of that CI run, schematic).

The next .ci/run on a clean clone took 35.8 minutes and 234.8 CPU-minutes: 1,559 s of rows, where the loop bench at ff still set the length (its transistor run 710 CPU-seconds against 948), and 572 s of faults, where the model bench took 273 s at tt, 327 s at ss and 260 s at ff. Against the first run on a clean clone that day (commit 92591a7), the loop bench's rows moved only in their last digit (lock at ff 21.12 against 21.11 ps, power at tt 35.21 against 35.22 mW), except model_agreement at ss and ff (3.81% and 5.27% against 3.18% and 2.64%), whose settling runs now start from the seeded bias cell rather than the held one.
