.subckt charge_pump vdd vss iref_pump up up_b dn dn_b icp1 icp0 hold vctrl

* reference and code legs
xnlift iref_pump iref_pump nbias vss sg13_lv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u $ lifts the bias input above 0.3 v at every corner
xnref nbias nbias vss vss sg13_lv_nmos w=100u l=1u ng=20 ad=19p as=20.5p pd=107.6u ps=118.2u $ 100 ua from the bias, 5 ua a finger (tables: sg13_lv_nmos_tt.csv, l 1 um, id/w 0.98 ua/um, gm/id 18.3 /v, vov 0.04 v)
xninv0 icp0_b icp0 vss vss sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ static control
xpinv0 icp0_b icp0 vdd vdd sg13_lv_pmos w=0.64u l=0.13u ad=0.2176p as=0.2176p pd=1.96u ps=1.96u $ static control
xnpass0 g0 icp0 nbias vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ passes the mirror gate, static
xnoff0 g0 icp0_b vss vss sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ grounds an unused leg
xninv1 icp1_b icp1 vss vss sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ static control
xpinv1 icp1_b icp1 vdd vdd sg13_lv_pmos w=0.64u l=0.13u ad=0.2176p as=0.2176p pd=1.96u ps=1.96u $ static control
xnpass1 g1 icp1 nbias vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ passes the mirror gate, static
xnoff1 g1 icp1_b vss vss sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ grounds an unused leg
xninvh hold_b hold vss vss sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ static control
xpinvh hold_b hold vdd vdd sg13_lv_pmos w=0.64u l=0.13u ad=0.2176p as=0.2176p pd=1.96u ps=1.96u $ static control

* down source
xnsb sd nbias ns vss sg13_lv_nmos w=180u l=1u ng=36 ad=34.2p as=35.7p pd=193.68u ps=204.28u $ 180 ua, vdsat under 0.15 v (tables: sg13_lv_nmos_tt.csv, l 1 um, id/w 0.98 ua/um, gm/id 18.3 /v, vov 0.04 v)
xns0 sd g0 ns vss sg13_lv_nmos w=15u l=1u ng=3 ad=3.6p as=3.6p pd=21.44u ps=21.44u $ 15 ua with icp0
xns1 sd g1 ns vss sg13_lv_nmos w=30u l=1u ng=6 ad=5.7p as=7.2p pd=32.28u ps=42.88u $ 30 ua with icp1
xnhold ns hold_b vss vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u $ 5 mv at 225 ua, opens in hold
xndn vctrl dn sd vss sg13_lv_nmos w=20u l=0.13u ng=8 ad=3.8p as=4.55p pd=23.04u ps=28.64u $ 19 mv at 225 ua for vctrl 0.25 v, kept small to spare the detector's drive
xndd dummy dn_b sd vss sg13_lv_nmos w=20u l=0.13u ng=8 ad=3.8p as=4.55p pd=23.04u ps=28.64u $ same as the output switch

* up source
xphold ps hold vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u $ 5 mv at 225 ua, opens in hold
xpsrc sp vbp ps vdd sg13_lv_pmos w=220u l=1u ng=22 ad=41.8p as=44.8p pd=228.36u ps=248.96u $ saturated with 0.2 v at 225 ua (tables: sg13_lv_pmos_tt.csv, l 1 um, id/w 1.02 ua/um, gm/id 11.2 /v, vov 0.15 v)
xpup vctrl up_b sp vdd sg13_lv_pmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u $ 19 mv at 225 ua for vctrl vdd - 0.25 v
xpud dummy up sp vdd sg13_lv_pmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u $ same as the output switch

* full-size replica
xnrb rsd nbias rns vss sg13_lv_nmos w=180u l=1u ng=36 ad=34.2p as=35.7p pd=193.68u ps=204.28u $ same as the down source, so the match is not limited by a smaller copy
xnr0 rsd g0 rns vss sg13_lv_nmos w=15u l=1u ng=3 ad=3.6p as=3.6p pd=21.44u ps=21.44u $ same as its icp0 leg
xnr1 rsd g1 rns vss sg13_lv_nmos w=30u l=1u ng=6 ad=5.7p as=7.2p pd=32.28u ps=42.88u $ same as its icp1 leg
xnrhold rns vdd vss vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u $ copies the hold switch drop
xnrsw rep vdd rsd vss sg13_lv_nmos w=20u l=0.13u ng=8 ad=3.8p as=4.55p pd=23.04u ps=28.64u $ copies the output switch drop
xprhold rps vss vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u $ copies the hold switch drop
xprsrc rsp vbp rps vdd sg13_lv_pmos w=220u l=1u ng=22 ad=41.8p as=44.8p pd=228.36u ps=248.96u $ same as the up source
xprsw rep vss rsp vdd sg13_lv_pmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u $ copies the output switch drop

* amplifier bias
xnpb pb nbias vss vss sg13_lv_nmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ 10 ua
xppb pb pb vdd vdd sg13_lv_pmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ 10 ua diode for the pmos tails

* matching amplifier, sets vbp so that the replica node sits at vctrl
* folded cascode with both pairs summed in one mirror, so no input device reaches triode at
* either end of the window and the offset stays under 0.2 mv at tt, ss and ff
xnat nt nbias vss vss sg13_lv_nmos w=0.7u l=1u ad=0.238p as=0.238p pd=2.08u ps=2.08u $ 0.7 ua tail, crossing at 13 mhz at most
xnar a1 rep nt vss sg13_lv_nmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ nmos pair, weak inversion, carries the top of the window (tables: sg13_lv_nmos_tt.csv, l 1 um, id/w 0.036 ua/um, gm/id 30.7 /v)
xnav a2 vctrl nt vss sg13_lv_nmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ nmos pair
xpat pt pb vdd vdd sg13_lv_pmos w=0.56u l=1u ad=0.1904p as=0.1904p pd=1.8u ps=1.8u $ 0.7 ua tail
xpar b1 rep pt vdd sg13_lv_pmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ pmos pair, weak inversion, carries the bottom of the window (tables: sg13_lv_pmos_tt.csv, l 1 um, id/w 0.037 ua/um, gm/id 28.1 /v)
xpav b2 vctrl pt vdd sg13_lv_pmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ pmos pair
xpm1 a1 o1 vdd vdd sg13_lv_pmos w=1.5u l=1.5u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ mirror, small so that its pole stays near 50 mhz
xpm2 a2 o1 vdd vdd sg13_lv_pmos w=1.5u l=1.5u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ mirror
xpsn sn pb vdd vdd sg13_lv_pmos w=0.8u l=1u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ 1 ua for the sinks
xnsd sn sn vss vss sg13_lv_nmos w=2u l=16u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ sink diode, strong inversion so that the sinks match
xnk1 b1 sn vss vss sg13_lv_nmos w=2u l=16u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ sink, takes the pmos pair's current
xnk2 b2 sn vss vss sg13_lv_nmos w=2u l=16u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ sink
xnpc vcp nbias vss vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 1 ua
xpcb vcp vcp vdd vdd sg13_lv_pmos w=1u l=3u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ sets the pmos cascodes so that the folds sit 0.15 v below vdd
xpc1 o1 vcp a1 vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ cascode, keeps the mirror's drains equal
xpc2 vbp vcp a2 vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ cascode
xpnc vcn pb vdd vdd sg13_lv_pmos w=0.8u l=1u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ 1 ua
xncb vcn vcn vss vss sg13_lv_nmos w=0.5u l=5u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ sets the nmos cascodes so that the sinks sit near 0.25 v
xnc1 o1 vcn b1 vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ cascode
xnc2 vbp vcn b2 vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ cascode
xcma vbp vdd cap_cmim w=80u l=80u $ 9.6 pf, half of the dominant pole, 52 degrees at the worst point
xcmb vbp vdd cap_cmim w=80u l=80u $ second half

* unity-gain buffer for the off currents
xnbt bt_n nbias vss vss sg13_lv_nmos w=15u l=1u ng=3 ad=3.6p as=3.6p pd=21.44u ps=21.44u $ 15 ua tail, slews the dummy node at 16 mv/ns
xnb1 b_a vctrl bt_n vss sg13_lv_nmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u $ nmos pair, 1 um long for gain (tables: sg13_lv_nmos_tt.csv, l 1 um, id/w 0.43 ua/um, gm/gds 35)
xnb2 dummy dummy bt_n vss sg13_lv_nmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u $ nmos pair
xpb3 b_a b_a vdd vdd sg13_lv_pmos w=48u l=2u ng=8 ad=9.12p as=10.92p pd=51.04u ps=63.64u $ mirror load, weak inversion so that the pair's drain clears its source at vdd - 0.25 v (tables: sg13_lv_pmos_tt.csv, l 2 um, id/w 0.16 ua/um, vgs 0.41 v, gm/id 17.3 /v)
xpb4 dummy b_a vdd vdd sg13_lv_pmos w=48u l=2u ng=8 ad=9.12p as=10.92p pd=51.04u ps=63.64u $ mirror load
xpbt bt_p pb vdd vdd sg13_lv_pmos w=16u l=1u ad=5.44p as=5.44p pd=32.68u ps=32.68u $ 20 ua tail
xpb5 b_c vctrl bt_p vdd sg13_lv_pmos w=32u l=1u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u $ pmos pair, 1 um long for gain (tables: sg13_lv_pmos_tt.csv, l 1 um, id/w 0.30 ua/um, gm/gds 238)
xpb6 dummy dummy bt_p vdd sg13_lv_pmos w=32u l=1u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u $ pmos pair
xnb7 b_c b_c vss vss sg13_lv_nmos w=24u l=2u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u $ mirror load, weak inversion so that the output device works at 0.25 v (tables: sg13_lv_nmos_tt.csv, l 2 um, id/w 0.41 ua/um, vgs 0.25 v, gm/id 19.6 /v)
xnb8 dummy b_c vss vss sg13_lv_nmos w=24u l=2u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u $ mirror load
xcb dummy vss cap_cmim w=25u l=25u $ 0.94 pf, takes the steering kicks and sets the buffer's pole

* hold divider
xphd hd_a hold_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ about 150 ohm, matches the nmos side within 1% of 3 kohm
xrha hd_a vctrl vss rppd w=1u l=11.4u $ 3 kohm, 1.5 kohm to vdd/2 with its pair
xrhb vctrl hd_b vss rppd w=1u l=11.4u $ 3 kohm
xnhd hd_b hold vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ about 150 ohm

.ends charge_pump
