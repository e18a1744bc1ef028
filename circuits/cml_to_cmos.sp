.subckt cml_to_cmos vcc vdd vss in_p in_n out

* level shift
* vcc less one vbe holds near 1.6 v at every corner, so a divider of it sets the amplifier's common mode
xqfp vcc in_p shift_p vss npn13G2 Nx=1 $ follower, about 0.1 ma into the divider
xqfn vcc in_n shift_n vss npn13G2 Nx=1 $ follower
xrtp shift_p gate_p vss rppd w=0.5u l=12u $ 6.4 kohm upper leg
xrbp gate_p vss vss rppd w=0.5u l=18u $ 9.5 kohm lower leg, 0.93 v at tt
xrtn shift_n gate_n vss rppd w=0.5u l=12u $ 6.4 kohm upper leg
xrbn gate_n vss vss rppd w=0.5u l=18u $ 9.5 kohm lower leg
xctp shift_p gate_p cap_cmim w=4u l=4u $ 24 ff across the upper leg passes the whole swing
xctn shift_n gate_n cap_cmim w=4u l=4u $ 24 ff across the upper leg

* tail bias
xrbias vdd nbias vss rppd w=0.5u l=26u $ 13.6 kohm, 50 ua from vdd less one vgs
xmbias nbias nbias vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long channel for matching
xmtail tail nbias vss vss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ about 0.4 ma, eight units

* amplifier
xmap amp_n gate_p tail vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ switches fully on 0.5 v differential
xman amp_p gate_n tail vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as xmap
xmlp amp_n amp_n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ mirror diode
xmln amp_p amp_n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ amp_p rises with in_p

* output
xmi1n mid amp_p vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ equal widths put the threshold near the middle of amp_p's range
xmi1p mid amp_p vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ as xmi1n
xmi2n out mid vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the counters' clock, about 30 ff
xmi2p out mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twice the nmos for equal edges
.ends cml_to_cmos
