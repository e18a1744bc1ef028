.subckt cml_to_cmos vcc vdd vss in_p in_n out

* input followers
xqfp vcc in_p shift_p vss npn13G2 Nx=1 $ keeps the coupling load off the prescaler's latch
xqfn vcc in_n shift_n vss npn13G2 Nx=1 $ as xqfp
xrfp shift_p vss vss rppd w=0.5u l=16u b=1 $ 16 kohm, about 0.1 ma
xrfn shift_n vss vss rppd w=0.5u l=16u b=1 $ 16 kohm

* ac coupling
* the pair's common mode is a fraction of vdd, so its headroom and its loads follow the one supply
xccp shift_p gate_p cap_cmim w=5.8u l=5.8u $ 50 ff, 0.9 of the swing reaches the gate
xccn shift_n gate_n cap_cmim w=5.8u l=5.8u $ 50 ff

* gate bias
* gate_n sits 20 mv above gate_p, so out rests low while the prescaler is still
xrgp gate_p level_p vss rppd w=0.5u l=10u b=3 $ 20 kohm, 1 ns against 50 ff
xrgn gate_n level_n vss rppd w=0.5u l=10u b=3 $ 20 kohm
xrlt vdd level_n vss rppd w=0.5u l=17u b=3 $ 34 kohm
xrlm level_n level_p vss rppd w=0.5u l=3.2u $ 1.7 kohm
xrlb level_p vss vss rppd w=0.5u l=16u b=7 $ 64 kohm, level at 0.65 vdd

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
