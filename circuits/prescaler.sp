.subckt prescaler vcc vss iref_cml in_p in_n mc_p mc_n out_p out_n

* reference
xqref iref_cml iref_cml ref_e vss npn13G2 Nx=1 $ shared cml reference device, 100 ua
xrref ref_e vss vss rppd w=1u l=7.5u $ 2 kohm, 0.2 v of degeneration

* clock followers
xqckp vcc in_p clock_p vss npn13G2 Nx=1 $ one vbe down, drives six clock pairs (tables: npn13g2_tt.csv, vce 0.9 v, jc 4.85 ma/um2, ft 196 ghz)
xqckps clock_p iref_cml ckp_e vss npn13G2 Nx=3 $ 300 ua, slews 80 ff at 4 v/ns
xrckps ckp_e vss vss rppd w=3u l=7.5u $ 2 kohm / 3
xqckn vcc in_n clock_n vss npn13G2 Nx=1 $ one vbe down, drives six clock pairs
xqckns clock_n iref_cml ckn_e vss npn13G2 Nx=3 $ 300 ua, slews 80 ff at 4 v/ns
xrckns ckn_e vss vss rppd w=3u l=7.5u $ 2 kohm / 3

* q2 followers
* q2 enters both gates from below so that mc can enter the modulus gate at cml levels
xqq2p vcc out_n q2_low_p vss npn13G2 Nx=1 $ drives two lower pairs
xqq2ps q2_low_p iref_cml q2p_e vss npn13G2 Nx=2 $ 200 ua
xrq2ps q2p_e vss vss rppd w=2u l=7.5u $ 2 kohm / 2
xqq2n vcc out_p q2_low_n vss npn13G2 Nx=1 $ drives two lower pairs
xqq2ns q2_low_n iref_cml q2n_e vss npn13G2 Nx=2 $ 200 ua
xrq2ns q2n_e vss vss rppd w=2u l=7.5u $ 2 kohm / 2

* d1 = not (q2 or q3)
xrg1p vcc d1_p vss rppd w=1u l=3.6u $ 1 kohm, as in the latches
xrg1n vcc d1_n vss rppd w=1u l=3.6u $ 1 kohm, as in the latches
xqg1ap d1_n q3_n g1_upper vss npn13G2 Nx=1 $ upper pair at cml levels
xqg1an d1_p q3_p g1_upper vss npn13G2 Nx=1 $ upper pair
xqg1bp g1_upper q2_low_n g1_tail vss npn13G2 Nx=1 $ lower pair from the followers
xqg1bn d1_p q2_low_p g1_tail vss npn13G2 Nx=1 $ up to 1.86 v vce at ff, with its base held by a follower
xqg1s g1_tail iref_cml g1_e vss npn13G2 Nx=3 $ 300 ua
xrg1s g1_e vss vss rppd w=3u l=7.5u $ 2 kohm / 3

* modulus gate, d3 = q2 and mc
* mc counts only at the clock edge that ends q2's high state, the same edge at which out rises
xrg3p vcc d3_p vss rppd w=1u l=3.6u $ 1 kohm, as in the latches
xrg3n vcc d3_n vss rppd w=1u l=3.6u $ 1 kohm, as in the latches
xqg3ap d3_n mc_p g3_upper vss npn13G2 Nx=1 $ upper pair at cml levels
xqg3an d3_p mc_n g3_upper vss npn13G2 Nx=1 $ upper pair
xqg3bp g3_upper q2_low_p g3_tail vss npn13G2 Nx=1 $ lower pair from the followers
xqg3bn d3_p q2_low_n g3_tail vss npn13G2 Nx=1 $ as xqg1bn
xqg3s g3_tail iref_cml g3_e vss npn13G2 Nx=3 $ 300 ua
xrg3s g3_e vss vss rppd w=3u l=7.5u $ 2 kohm / 3

* ff1 master, transparent while clock_p is high
xrm1p vcc m1_p vss rppd w=1u l=3.6u $ 1 kohm, 0.3 v swing at 300 ua (tables: cml_tt.csv, tail 300 ua, load l 3.6 um, swing 0.298 v)
xrm1n vcc m1_n vss rppd w=1u l=3.6u $ 1 kohm, 0.3 v swing at 300 ua
xqm1tp m1_n d1_p m1_track vss npn13G2 Nx=1 $ smallest emitter, well under its ft peak at 300 ua (tables: npn13g2_tt.csv, vce 0.9 v, jc 4.85 ma/um2, ft 196 ghz, peak 347 ghz at 40 ma/um2)
xqm1tn m1_p d1_n m1_track vss npn13G2 Nx=1 $ track pair
xqm1hp m1_n m1_p m1_hold vss npn13G2 Nx=1 $ hold pair, loop gain about 5
xqm1hn m1_p m1_n m1_hold vss npn13G2 Nx=1 $ hold pair
xqm1ct m1_track clock_p m1_tail vss npn13G2 Nx=1 $ clock pair, one vbe below the data
xqm1ch m1_hold clock_n m1_tail vss npn13G2 Nx=1 $ clock pair
xqm1s m1_tail iref_cml m1_e vss npn13G2 Nx=3 $ 300 ua, three reference units (tables: cml_tt.csv and cml_ss.csv, tail 300 ua, delay 14.9 and 19.7 ps)
xrm1s m1_e vss vss rppd w=3u l=7.5u $ 2 kohm / 3

* ff1 slave
xrs1p vcc q1_p vss rppd w=1u l=3.6u $ as above
xrs1n vcc q1_n vss rppd w=1u l=3.6u $ as above
xqs1tp q1_n m1_p s1_track vss npn13G2 Nx=1 $ track pair
xqs1tn q1_p m1_n s1_track vss npn13G2 Nx=1 $ track pair
xqs1hp q1_n q1_p s1_hold vss npn13G2 Nx=1 $ hold pair, loop gain about 5
xqs1hn q1_p q1_n s1_hold vss npn13G2 Nx=1 $ hold pair
xqs1ct s1_track clock_n s1_tail vss npn13G2 Nx=1 $ clock pair, one vbe below the data
xqs1ch s1_hold clock_p s1_tail vss npn13G2 Nx=1 $ clock pair
xqs1s s1_tail iref_cml s1_e vss npn13G2 Nx=3 $ 300 ua
xrs1s s1_e vss vss rppd w=3u l=7.5u $ 2 kohm / 3

* ff2 master
xrm2p vcc m2_p vss rppd w=1u l=3.6u $ as above
xrm2n vcc m2_n vss rppd w=1u l=3.6u $ as above
xqm2tp m2_n q1_p m2_track vss npn13G2 Nx=1 $ track pair
xqm2tn m2_p q1_n m2_track vss npn13G2 Nx=1 $ track pair
xqm2hp m2_n m2_p m2_hold vss npn13G2 Nx=1 $ hold pair, loop gain about 5
xqm2hn m2_p m2_n m2_hold vss npn13G2 Nx=1 $ hold pair
xqm2ct m2_track clock_p m2_tail vss npn13G2 Nx=1 $ clock pair, one vbe below the data
xqm2ch m2_hold clock_n m2_tail vss npn13G2 Nx=1 $ clock pair
xqm2s m2_tail iref_cml m2_e vss npn13G2 Nx=3 $ 300 ua
xrm2s m2_e vss vss rppd w=3u l=7.5u $ 2 kohm / 3

* ff2 slave, q2 is out_n and the output rises as q2 falls
xrs2p vcc out_n vss rppd w=1u l=3.6u $ as above
xrs2n vcc out_p vss rppd w=1u l=3.6u $ as above
xqs2tp out_p m2_p s2_track vss npn13G2 Nx=1 $ track pair
xqs2tn out_n m2_n s2_track vss npn13G2 Nx=1 $ track pair
xqs2hp out_p out_n s2_hold vss npn13G2 Nx=1 $ hold pair, loop gain about 5
xqs2hn out_n out_p s2_hold vss npn13G2 Nx=1 $ hold pair
xqs2ct s2_track clock_n s2_tail vss npn13G2 Nx=1 $ clock pair, one vbe below the data
xqs2ch s2_hold clock_p s2_tail vss npn13G2 Nx=1 $ clock pair
xqs2s s2_tail iref_cml s2_e vss npn13G2 Nx=3 $ 300 ua
xrs2s s2_e vss vss rppd w=3u l=7.5u $ 2 kohm / 3

* ff3 master
xrm3p vcc m3_p vss rppd w=1u l=3.6u $ as above
xrm3n vcc m3_n vss rppd w=1u l=3.6u $ as above
xqm3tp m3_n d3_p m3_track vss npn13G2 Nx=1 $ track pair
xqm3tn m3_p d3_n m3_track vss npn13G2 Nx=1 $ track pair
xqm3hp m3_n m3_p m3_hold vss npn13G2 Nx=1 $ hold pair, loop gain about 5
xqm3hn m3_p m3_n m3_hold vss npn13G2 Nx=1 $ hold pair
xqm3ct m3_track clock_p m3_tail vss npn13G2 Nx=1 $ clock pair, one vbe below the data
xqm3ch m3_hold clock_n m3_tail vss npn13G2 Nx=1 $ clock pair
xqm3s m3_tail iref_cml m3_e vss npn13G2 Nx=3 $ 300 ua
xrm3s m3_e vss vss rppd w=3u l=7.5u $ 2 kohm / 3

* ff3 slave
xrs3p vcc q3_p vss rppd w=1u l=3.6u $ as above
xrs3n vcc q3_n vss rppd w=1u l=3.6u $ as above
xqs3tp q3_n m3_p s3_track vss npn13G2 Nx=1 $ track pair
xqs3tn q3_p m3_n s3_track vss npn13G2 Nx=1 $ track pair
xqs3hp q3_n q3_p s3_hold vss npn13G2 Nx=1 $ hold pair, loop gain about 5
xqs3hn q3_p q3_n s3_hold vss npn13G2 Nx=1 $ hold pair
xqs3ct s3_track clock_n s3_tail vss npn13G2 Nx=1 $ clock pair, one vbe below the data
xqs3ch s3_hold clock_p s3_tail vss npn13G2 Nx=1 $ clock pair
xqs3s s3_tail iref_cml s3_e vss npn13G2 Nx=3 $ 300 ua
xrs3s s3_e vss vss rppd w=3u l=7.5u $ 2 kohm / 3
.ends prescaler
