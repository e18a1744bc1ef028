.subckt charge_pump vdd vss iref_pump up up_b dn dn_b icp1 icp0 hold vctrl

* reference and code legs
xnlift iref_pump iref_pump nbias vss sg13_lv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u $ lifts the bias input above 0.3 v at every corner
xnref nbias nbias vss vss sg13_lv_nmos w=100u l=1u ng=20 ad=19p as=20.5p pd=107.6u ps=118.2u $ 100 ua from the bias, 5 ua a finger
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
xnsb sd nbias ns vss sg13_lv_nmos w=140u l=1u ng=28 ad=26.6p as=28.1p pd=150.6u ps=161.2u $ 140 ua, vdsat under 0.15 v
xns0 sd g0 ns vss sg13_lv_nmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ 10 ua with icp0
xns1 sd g1 ns vss sg13_lv_nmos w=20u l=1u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u $ 20 ua with icp1
xnhold ns hold_b vss vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u $ 4 mv at 170 ua, opens in hold
xndn vctrl dn sd vss sg13_lv_nmos w=20u l=0.13u ng=8 ad=3.8p as=4.55p pd=23.04u ps=28.64u $ 14 mv at 170 ua for vctrl 0.25 v
xndd dummy dn_b sd vss sg13_lv_nmos w=20u l=0.13u ng=8 ad=3.8p as=4.55p pd=23.04u ps=28.64u $ same as the output switch

* up source
xphold ps hold vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u $ 4 mv at 170 ua, opens in hold
xpsrc sp vbp ps vdd sg13_lv_pmos w=160u l=1u ng=16 ad=30.4p as=33.4p pd=166.1u ps=186.7u $ saturated with 0.2 v at 170 ua
xpup vctrl up_b sp vdd sg13_lv_pmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u $ 14 mv at 170 ua for vctrl vdd - 0.25 v
xpud dummy up sp vdd sg13_lv_pmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u $ same as the output switch

* half-size replica
xnrb rsd nbias rns vss sg13_lv_nmos w=70u l=1u ng=14 ad=13.3p as=14.8p pd=75.32u ps=85.92u $ half of the down source, same 5 um fingers
xnr0 rsd g0 rns vss sg13_lv_nmos w=5u l=1u ad=1.7p as=1.7p pd=10.68u ps=10.68u $ half of the icp0 leg
xnr1 rsd g1 rns vss sg13_lv_nmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ half of the icp1 leg
xnrhold rns vdd vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ copies the hold switch drop
xnrsw rep vdd rsd vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u $ copies the output switch drop
xprhold rps vss vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u $ copies the hold switch drop
xprsrc rsp vbp rps vdd sg13_lv_pmos w=80u l=1u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.6u $ half of the up source
xprsw rep vss rsp vdd sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ copies the output switch drop

* amplifier bias
xnpb pb nbias vss vss sg13_lv_nmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ 10 ua
xppb pb pb vdd vdd sg13_lv_pmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ 10 ua diode for the pmos tails

* matching amplifier, sets vbp so that the replica node sits at vctrl
xnmt mt_n nbias vss vss sg13_lv_nmos w=1.6u l=1u ad=0.544p as=0.544p pd=3.88u ps=3.88u $ 1.6 ua tail, low gm keeps the matching loop near 10 mhz
xnm1 m_pa rep mt_n vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ nmos pair in strong inversion for low gm, works above 0.5 v
xnm2 m_pb vctrl mt_n vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ nmos pair
xpma m_pa m_pa vdd vdd sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ diode load
xpmb m_pb m_pb vdd vdd sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ diode load
xpmt mt_p pb vdd vdd sg13_lv_pmos w=1.3u l=1u ad=0.442p as=0.442p pd=3.28u ps=3.28u $ 1.6 ua tail
xpm5 m_nc rep mt_p vdd sg13_lv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ pmos pair, works below 0.7 v
xpm6 m_nd vctrl mt_p vdd sg13_lv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ pmos pair
xnmc m_nc m_nc vss vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ diode load
xnmd m_nd m_nd vss vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ diode load
xpmo1 vbp m_pa vdd vdd sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ output mirrors keep the swing clear of the input levels
xnmo1 vbp m_nc vss vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ output mirror
xpmx m_ne m_pb vdd vdd sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ turns the nmos pair's other half downward
xnme m_ne m_ne vss vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ diode
xnmo2 vbp m_ne vss vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ output mirror
xnmx m_pf m_nd vss vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ turns the pmos pair's other half upward
xpmf m_pf m_pf vdd vdd sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ diode
xpmo2 vbp m_pf vdd vdd sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ output mirror
xcm vbp vdd cap_cmim w=80u l=80u $ 9.6 pf, dominant pole, 67 degrees with both pairs on

* unity-gain buffer for the off currents
xnbt bt_n nbias vss vss sg13_lv_nmos w=15u l=1u ng=3 ad=3.6p as=3.6p pd=21.44u ps=21.44u $ 15 ua tail, slews the dummy node at 16 mv/ns
xnb1 b_a vctrl bt_n vss sg13_lv_nmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ nmos pair
xnb2 dummy dummy bt_n vss sg13_lv_nmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ nmos pair
xpb3 b_a b_a vdd vdd sg13_lv_pmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ mirror load
xpb4 dummy b_a vdd vdd sg13_lv_pmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ mirror load
xpbt bt_p pb vdd vdd sg13_lv_pmos w=16u l=1u ad=5.44p as=5.44p pd=32.68u ps=32.68u $ 20 ua tail
xpb5 b_c vctrl bt_p vdd sg13_lv_pmos w=16u l=0.5u ad=5.44p as=5.44p pd=32.68u ps=32.68u $ pmos pair
xpb6 dummy dummy bt_p vdd sg13_lv_pmos w=16u l=0.5u ad=5.44p as=5.44p pd=32.68u ps=32.68u $ pmos pair
xnb7 b_c b_c vss vss sg13_lv_nmos w=3u l=1u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ mirror load
xnb8 dummy b_c vss vss sg13_lv_nmos w=3u l=1u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ mirror load
xcb dummy vss cap_cmim w=25u l=25u $ 0.94 pf, takes the steering kicks and sets the buffer's pole

* hold divider
xphd hd_a hold_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ about 150 ohm, matches the nmos side within 1% of 3 kohm
xrha hd_a vctrl vss rppd w=1u l=11.4u $ 3 kohm, 1.5 kohm to vdd/2 with its pair
xrhb vctrl hd_b vss rppd w=1u l=11.4u $ 3 kohm
xnhd hd_b hold vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ about 150 ohm

.ends charge_pump
