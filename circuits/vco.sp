.subckt vco vcc vss vtune band2 band1 band0 enable iref_vco tank_p tank_n div_p div_n clk_p clk_n

* reference and mirror base line
xqref iref_vco iref_vco eref vss npn13G2 Nx=1 $ shared reference device, 100 ua at about 1 v
xrref eref vss vss rppd w=1u l=7.5u $ 2 kohm, 0.2 v at 100 ua
xrf iref_vco base vss rppd w=1u l=7.58u $ 2 kohm and 4 pf keep the tail's 2f ripple and the reference noise off the bases, 20 mhz
xcf base vss cap_cmim w=51.6u l=51.6u $ 4 pf

* enable
* no vdd reaches this cell, so the inverted enable comes from a vcc divider that the enable switch shorts
xren1 vcc off vss rppd w=0.5u l=253u $ 130 kohm, off at 0.89 v while enable is low
xren2 off vss vss rppd w=0.5u l=140u $ 72 kohm
xmen off enable vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ sinks the 19 ua of the divider
xmoff base off vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ pulls the mirror bases below one vbe, every tail off

* cross-coupled pair
xq1 tank_p tank_n emit vss npn13G2 Nx=4 $ 3.8 ma peak, 1 ma an emitter near peak ft
xq2 tank_n tank_p emit vss npn13G2 Nx=4 $ 3.8 ma peak, 1 ma an emitter near peak ft
xrtail emit tail vss rppd w=4u l=1u $ 75 ohm, 0.28 v off the tail's vce at ff
* 3.8 ma tail, 0.53 v differential amplitude into about 220 ohm, vbc of the pair under 0.6 v
xqt0 tail base et0 vss npn13G2 Nx=10 $ 0.95 ma, ten emitters at the reference's density
xret0 et0 vss vss rppd w=2u l=1.31u $ 190 ohm, 0.19 v as the reference's 0.2 v
xqt1 tail base et1 vss npn13G2 Nx=10 $ 0.95 ma
xret1 et1 vss vss rppd w=2u l=1.31u $ 190 ohm
xqt2 tail base et2 vss npn13G2 Nx=10 $ 0.95 ma
xret2 et2 vss vss rppd w=2u l=1.31u $ 190 ohm
xqt3 tail base et3 vss npn13G2 Nx=10 $ 0.95 ma
xret3 et3 vss vss rppd w=2u l=1.31u $ 190 ohm

* fixed tank capacitance
xcfix tank_p tank_n cap_cmim w=25.7u l=25.7u $ 0.99 pf across the tank, 1.2 nh wants 2.6 pf a side at 4 ghz

* varactor gate taps
xrdv0 vcc vg0 vss rppd w=0.5u l=66.2u $ 34 kohm, 42 ua string, vg0 at 0.432 vcc
xrdv1 vg0 vg1 vss rppd w=0.5u l=11.1u $ 5.8 kohm, vg1 at 0.336 vcc
xrdv2 vg1 vg2 vss rppd w=0.5u l=11.1u $ 5.8 kohm, vg2 at 0.24 vcc
xrdv3 vg2 vss vss rppd w=0.5u l=27.9u $ 14 kohm
xcvg0 vg0 vss cap_cmim w=57.7u l=57.7u $ 5 pf, 1 mhz with the string
xcvg1 vg1 vss cap_cmim w=57.7u l=57.7u $ 5 pf
xcvg2 vg2 vss cap_cmim w=57.7u l=57.7u $ 5 pf

* varactors
* three groups with gates 0.24 v apart spread the capacitance change over the tuning window.
* each body is an isolated p-well tied to vtune, so gate to vtune is the only large voltage:
* it stays under 1.32 v at vtune = 0 because cc is smaller than the varactor and cuts the gate swing
xcc0p tank_p gate0_p cap_cmim w=13.7u l=13.7u $ 0.28 pf, half the varactor, gate swing a third of the tank's in inversion
xrgate0p gate0_p vg0 vss rppd w=0.5u l=3.74u $ 2 kohm, 2 ns with cc and the gate, far above the loop bandwidth
xmv0p vtune gate0_p vtune vtune sg13_lv_nmos w=58.8u l=0.5u ng=14 ad=11.17p as=12.43p pd=64.12u ps=73.12u rfmode=1 $ 0.57 pf in inversion, tunes the upper half of the window
xcc0n tank_n gate0_n cap_cmim w=13.7u l=13.7u $ 0.28 pf
xrgate0n gate0_n vg0 vss rppd w=0.5u l=3.74u $ 2 kohm
xmv0n vtune gate0_n vtune vtune sg13_lv_nmos w=58.8u l=0.5u ng=14 ad=11.17p as=12.43p pd=64.12u ps=73.12u rfmode=1 $ 0.57 pf
xcc1p tank_p gate1_p cap_cmim w=15.2u l=15.2u $ 0.35 pf, equal to the varactor, gate 0.24 v lower leaves room for the swing
xrgate1p gate1_p vg1 vss rppd w=0.5u l=3.74u $ 2 kohm
xmv1p vtune gate1_p vtune vtune sg13_lv_nmos w=33.6u l=0.5u ng=8 ad=6.384p as=7.644p pd=36.64u ps=45.64u rfmode=1 $ 0.33 pf, tunes the middle
xcc1n tank_n gate1_n cap_cmim w=15.2u l=15.2u $ 0.35 pf
xrgate1n gate1_n vg1 vss rppd w=0.5u l=3.74u $ 2 kohm
xmv1n vtune gate1_n vtune vtune sg13_lv_nmos w=33.6u l=0.5u ng=8 ad=6.384p as=7.644p pd=36.64u ps=45.64u rfmode=1 $ 0.33 pf
xcc2p tank_p gate2_p cap_cmim w=14u l=14u $ 0.29 pf, equal to the varactor
xrgate2p gate2_p vg2 vss rppd w=0.5u l=3.74u $ 2 kohm
xmv2p vtune gate2_p vtune vtune sg13_lv_nmos w=29.4u l=0.5u ng=7 ad=6.216p as=6.216p pd=36.56u ps=36.56u rfmode=1 $ 0.29 pf, tunes the lower end
xcc2n tank_n gate2_n cap_cmim w=14u l=14u $ 0.29 pf
xrgate2n gate2_n vg2 vss rppd w=0.5u l=3.74u $ 2 kohm
xmv2n vtune gate2_n vtune vtune sg13_lv_nmos w=29.4u l=0.5u ng=7 ad=6.216p as=6.216p pd=36.56u ps=36.56u rfmode=1 $ 0.29 pf

* band bank, 94 ff a side for the lsb, 61 mhz at 4 ghz
* an open switch sits at 0.62 v from the 150/50 kohm divider, so its 0.3 v swing neither
* forward-biases a junction nor takes any terminal pair past 1.32 v. A set bit pulls it to vss.
xrb0u vcc sd0 vss rppd w=0.5u l=292u $ 150 kohm, 12.5 ua
xrb0d sd0 vss vss rppd w=0.5u l=97.2u $ 50 kohm, 0.62 v
xmbp0 sd0 band0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ sinks 12.5 ua
xcb0p tank_p b0p cap_cmim w=7.9u l=7.9u $ 94 ff
xrbb0p b0p sd0 vss rppd w=0.5u l=77.7u $ 40 kohm, under 1% of the tank's loss
xcb0n tank_n b0n cap_cmim w=7.9u l=7.9u $ 94 ff
xrbb0n b0n sd0 vss rppd w=0.5u l=77.7u $ 40 kohm
xmsw0 b0p band0 b0n vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u $ 20 ohm on, q of 40 with two 94 ff in series
xrb1u vcc sd1 vss rppd w=0.5u l=292u $ 150 kohm
xrb1d sd1 vss vss rppd w=0.5u l=97.2u $ 50 kohm
xmbp1 sd1 band1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ sinks 12.5 ua
xcb1p tank_p b1p cap_cmim w=11.2u l=11.2u $ 188 ff
xrbb1p b1p sd1 vss rppd w=0.5u l=77.7u $ 40 kohm
xcb1n tank_n b1n cap_cmim w=11.2u l=11.2u $ 188 ff
xrbb1n b1n sd1 vss rppd w=0.5u l=77.7u $ 40 kohm
xmsw1 b1p band1 b1n vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u $ twice the lsb switch
xrb2u vcc sd2 vss rppd w=0.5u l=292u $ 150 kohm
xrb2d sd2 vss vss rppd w=0.5u l=97.2u $ 50 kohm
xmbp2 sd2 band2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ sinks 12.5 ua
xcb2p tank_p b2p cap_cmim w=15.8u l=15.8u $ 375 ff
xrbb2p b2p sd2 vss rppd w=0.5u l=77.7u $ 40 kohm
xcb2n tank_n b2n cap_cmim w=15.8u l=15.8u $ 375 ff
xrbb2n b2n sd2 vss rppd w=0.5u l=77.7u $ 40 kohm
xmsw2 b2p band2 b2n vss sg13_lv_nmos w=80u l=0.13u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u $ four times the lsb switch

* followers shared by both buffers
* resistor sinks leave the mirror line's base current to the tails, and keep running while enable is low
xqefp vcc tank_p ef_p vss npn13G2 Nx=1 $ 0.35 ma, one vbe down for the buffer pairs
xrefsp ef_p vss vss rppd w=1u l=18u $ 4.7 kohm, 0.35 ma at 1.65 v
xqefn vcc tank_n ef_n vss npn13G2 Nx=1 $ 0.35 ma
xrefsn ef_n vss vss rppd w=1u l=18u $ 4.7 kohm

* prescaler buffer
xqbdivp div_n ef_p bt_div vss npn13G2 Nx=2 $ 1 ma, fully switched by the 0.5 v tank amplitude
xqbdivn div_p ef_n bt_div vss npn13G2 Nx=2 $ 1 ma
xrldivp vcc div_p vss rppd w=2u l=2.16u $ 300 ohm, 0.3 v swing at 1 ma, 20 ps with 60 ff
xrldivn vcc div_n vss rppd w=2u l=2.16u $ 300 ohm
xqbtdiv bt_div base ebt_div vss npn13G2 Nx=10 $ 1 ma, ten emitters at the reference's density
xrbtdiv ebt_div vss vss rppd w=2u l=1.23u $ 180 ohm

* output path buffer
xqbclkp clk_n ef_p bt_clk vss npn13G2 Nx=2 $ 1 ma
xqbclkn clk_p ef_n bt_clk vss npn13G2 Nx=2 $ 1 ma
xrlclkp vcc clk_p vss rppd w=2u l=2.16u $ 300 ohm
xrlclkn vcc clk_n vss rppd w=2u l=2.16u $ 300 ohm
xqbtclk bt_clk base ebt_clk vss npn13G2 Nx=10 $ 1 ma
xrbtclk ebt_clk vss vss rppd w=2u l=1.23u $ 180 ohm
.ends vco
