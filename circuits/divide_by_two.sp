.subckt divide_by_two vcc vss iref_cml in_p in_n out_p out_n

* reference
xqref iref_cml iref_cml eref vss npn13G2 Nx=1 $ shared cml reference device, 100 ua
xrref eref vss vss rppd w=1u l=7.5u $ 2 kohm, 0.2 v at 100 ua

* clock followers
* the clock pairs sit one vbe below the data pairs, so the followers keep them out of saturation
xqfollowp vcc in_p clock_p vss npn13G2 Nx=1 $ 200 ua, well below peak ft current
xqfollown vcc in_n clock_n vss npn13G2 Nx=1 $ 200 ua, well below peak ft current
xqsourcep clock_p iref_cml esourcep vss npn13G2 Nx=2 $ twice the reference at equal density
xrsourcep esourcep vss vss rppd w=2u l=7.5u $ 1 kohm, half the reference resistor
xqsourcen clock_n iref_cml esourcen vss npn13G2 Nx=2 $ twice the reference at equal density
xrsourcen esourcen vss vss rppd w=2u l=7.5u $ 1 kohm, half the reference resistor

* master latch, transparent while clock_p is high
xrmasterp vcc master_p vss rppd w=1u l=2.65u $ 750 ohm, 0.3 v swing at 400 ua
xrmastern vcc master_n vss rppd w=1u l=2.65u $ 750 ohm, 0.3 v swing at 400 ua
xqmtrackp master_n out_n master_track vss npn13G2 Nx=1 $ 400 ua peak, smallest emitter for speed
xqmtrackn master_p out_p master_track vss npn13G2 Nx=1 $ 400 ua peak, smallest emitter for speed
xqmholdp master_n master_p master_hold vss npn13G2 Nx=1 $ 400 ua peak, smallest emitter for speed
xqmholdn master_p master_n master_hold vss npn13G2 Nx=1 $ 400 ua peak, smallest emitter for speed
xqmclockp master_track clock_p master_tail vss npn13G2 Nx=1 $ 400 ua peak, smallest emitter for speed
xqmclockn master_hold clock_n master_tail vss npn13G2 Nx=1 $ 400 ua peak, smallest emitter for speed
xqmtail master_tail iref_cml emtail vss npn13G2 Nx=4 $ four times the reference at equal density
xrmtail emtail vss vss rppd w=4u l=7.5u $ 500 ohm, a quarter of the reference resistor

* slave latch, transparent while clock_n is high
xrslavep vcc out_p vss rppd w=1u l=2.65u $ 750 ohm, 0.3 v swing at 400 ua
xrslaven vcc out_n vss rppd w=1u l=2.65u $ 750 ohm, 0.3 v swing at 400 ua
xqstrackp out_n master_p slave_track vss npn13G2 Nx=1 $ 400 ua peak, smallest emitter for speed
xqstrackn out_p master_n slave_track vss npn13G2 Nx=1 $ 400 ua peak, smallest emitter for speed
xqsholdp out_n out_p slave_hold vss npn13G2 Nx=1 $ 400 ua peak, smallest emitter for speed
xqsholdn out_p out_n slave_hold vss npn13G2 Nx=1 $ 400 ua peak, smallest emitter for speed
xqsclockp slave_track clock_n slave_tail vss npn13G2 Nx=1 $ 400 ua peak, smallest emitter for speed
xqsclockn slave_hold clock_p slave_tail vss npn13G2 Nx=1 $ 400 ua peak, smallest emitter for speed
xqstail slave_tail iref_cml estail vss npn13G2 Nx=4 $ four times the reference at equal density
xrstail estail vss vss rppd w=4u l=7.5u $ 500 ohm, a quarter of the reference resistor

.ends divide_by_two
