.subckt vco vcc vss vtune band3 band2 band1 band0 enable iref_vco tank_p tank_n div_p div_n clk_p clk_n
+ tank_margin=0 varactor_rf=1
* varactor_rf is the varactors' rfmode: 1, the kit's rf model with its gate and bulk resistances and
* non-quasi-static channel, in every run of the running oscillator; the spur bench's charge runs, with
* the oscillator off and only its capacitance on vtune, take 0 (doc/failures/spur-ff-charge-step.md)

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
xrtail emit tail vss rppd w=4u l=1.45u $ 100 ohm, 0.38 v off the tails' vce at the hot supply crossing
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
xcfix tank_p tank_n cap_cmim w=24u l=24u $ 0.865 pf across the tank, sets the middle of the bank's span

* estimated tank wiring until the cell is drawn
* each tank node runs about 320 um from the pair to the coil, the varactors, the bank and the
* followers at 0.15 fF/um, and the cap_cmim model leaves out the plates' own parasitics, about
* 2% of the tank's 460 fF of plate a side. tank_margin adds or removes capacitance on each node
* for the bench's margin runs
xroute_p tank_p vss cparasitic c={48f + tank_margin} $ 48 ff route
xroute_n tank_n vss cparasitic c={48f + tank_margin} $ 48 ff route
xplate_p tank_p vss cparasitic c=9.2f $ bottom plates of the coupling and bank capacitors
xplate_n tank_n vss cparasitic c=9.2f $ bottom plates of the coupling and bank capacitors

* varactor gate taps
* the reference current's copy into an rppd string gives taps that follow neither supply; 100 ua
* times rppd is flat over temperature because the bias sets its currents against rppd too
xqcopy cascode iref_vco ecopy vss npn13G2 Nx=1 $ 1:1 copy of the reference, on whenever the bias runs
xrcopy ecopy vss vss rppd w=1u l=7.5u $ 2 kohm, as the reference
xrcopy_c mirror cascode vss rppd w=1u l=18.8u $ 5 kohm, 0.5 v below the mirror gate for the cascode, keeps the copy under 1.6 v
xmcopy_d mirror mirror vcc vcc sg13_lv_pmos w=20u l=1u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u $ diode, vsg about 0.7 v at 100 ua
xmcopy_o string_top_s mirror vcc vcc sg13_lv_pmos w=20u l=1u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u $ matched output, vsd about 0.55 v
xmcopy_c tap0 cascode string_top_s string_top_s sg13_lv_pmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u $ cascode, holds the output's vsd against vcc
xcmirror mirror vcc cap_cmim w=18.3u l=18.3u $ 0.5 pf, keeps vcc ripple off the mirror gate
xrtap0 tap0 tap1 vss rppd w=1u l=9.84u $ 2.53 kohm, tap0 at 1.08 v
xrtap1 tap1 tap2 vss rppd w=1u l=9.84u $ 2.53 kohm, tap1 at 0.84 v
xrtap2 tap2 vss vss rppd w=1u l=24.55u $ 6.32 kohm, tap2 at 0.60 v
* each tap through 400 kohm into 5 pf, a pole at 80 khz; a pmos on enable shorts each filter
* resistor while enable is low
xrfilter0 tap0 vg0 vss rppd w=0.5u l=95.5u b=7 $ 400 kohm
xcvg0 vg0 vss cap_cmim w=57.7u l=57.7u $ 5 pf
xmbypass0 tap0 enable vg0 tap0 sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ a few kohm at 0.6 v vsg, off at enable
xrfilter1 tap1 vg1 vss rppd w=0.5u l=95.5u b=7 $ 400 kohm
xcvg1 vg1 vss cap_cmim w=57.7u l=57.7u $ 5 pf
xmbypass1 tap1 enable vg1 tap1 sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as bypass0
xrfilter2 tap2 vg2 vss rppd w=0.5u l=95.5u b=7 $ 400 kohm
xcvg2 vg2 vss cap_cmim w=57.7u l=57.7u $ 5 pf
xmbypass2 tap2 enable vg2 tap2 sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ twice bypass0, the lowest tap has the least vsg

* varactors
* three groups with gates 0.24 v apart spread the capacitance change over the tuning window.
* each body is an isolated p-well tied to vtune, so gate to vtune is the only large voltage:
* it stays under 1.32 v at vtune = 0 because cc is smaller than the varactor and cuts the gate swing
xcc0p tank_p gate0_p cap_cmim w=11.4u l=11.4u $ 0.2 pf, half the varactor, gate swing a third of the tank's in inversion
xrgate0p gate0_p vg0 vss rppd w=0.5u l=3.74u $ 2 kohm, far above the loop bandwidth
xmv0p vtune gate0_p vtune vtune sg13_lv_nmos w=42u l=0.5u ng=10 ad=7.98p as=9.24p pd=45.8u ps=54.76u rfmode={varactor_rf} $ 0.41 pf in inversion, tunes the upper half of the window
xcc0n tank_n gate0_n cap_cmim w=11.4u l=11.4u $ 0.2 pf
xrgate0n gate0_n vg0 vss rppd w=0.5u l=3.74u $ 2 kohm
xmv0n vtune gate0_n vtune vtune sg13_lv_nmos w=42u l=0.5u ng=10 ad=7.98p as=9.24p pd=45.8u ps=54.76u rfmode={varactor_rf} $ 0.41 pf
xcc1p tank_p gate1_p cap_cmim w=12.7u l=12.7u $ 0.24 pf, equal to the varactor, gate 0.24 v lower leaves room for the swing
xrgate1p gate1_p vg1 vss rppd w=0.5u l=3.74u $ 2 kohm
xmv1p vtune gate1_p vtune vtune sg13_lv_nmos w=25.2u l=0.5u ng=6 ad=4.788p as=6.048p pd=27.48u ps=36.44u rfmode={varactor_rf} $ 0.25 pf, tunes the middle
xcc1n tank_n gate1_n cap_cmim w=12.7u l=12.7u $ 0.24 pf
xrgate1n gate1_n vg1 vss rppd w=0.5u l=3.74u $ 2 kohm
xmv1n vtune gate1_n vtune vtune sg13_lv_nmos w=25.2u l=0.5u ng=6 ad=4.788p as=6.048p pd=27.48u ps=36.44u rfmode={varactor_rf} $ 0.25 pf
xcc2p tank_p gate2_p cap_cmim w=11.4u l=11.4u $ 0.2 pf, equal to the varactor
xrgate2p gate2_p vg2 vss rppd w=0.5u l=3.74u $ 2 kohm
xmv2p vtune gate2_p vtune vtune sg13_lv_nmos w=21u l=0.5u ng=5 ad=4.62p as=4.62p pd=27.4u ps=27.4u rfmode={varactor_rf} $ 0.21 pf, tunes the lower end
xcc2n tank_n gate2_n cap_cmim w=11.4u l=11.4u $ 0.2 pf
xrgate2n gate2_n vg2 vss rppd w=0.5u l=3.74u $ 2 kohm
xmv2n vtune gate2_n vtune vtune sg13_lv_nmos w=21u l=0.5u ng=5 ad=4.62p as=4.62p pd=27.4u ps=27.4u rfmode={varactor_rf} $ 0.21 pf

* varactors of the slower bands
* for a given capacitance the frequency moves with its cube, so the slower bands would tune up to
* a third less; two more groups join in as band3 and band2 rise, twice as much for band3. While its
* bit is low a group's pmos shorts its two gates together, which leaves only its coupling capacitors
* on the tank
xcc3p tank_p gate3_p cap_cmim w=9.1u l=9.1u $ 0.125 pf
xrgate3p gate3_p vg1 vss rppd w=0.5u l=3.74u $ 2 kohm, on the middle tap
xmv3p vtune gate3_p vtune vtune sg13_lv_nmos w=16.8u l=0.5u ng=4 ad=3.192p as=4.452p pd=18.32u ps=27.32u rfmode={varactor_rf} $ 0.16 pf
xcc3n tank_n gate3_n cap_cmim w=9.1u l=9.1u $ 0.125 pf
xrgate3n gate3_n vg1 vss rppd w=0.5u l=3.74u $ 2 kohm
xmv3n vtune gate3_n vtune vtune sg13_lv_nmos w=16.8u l=0.5u ng=4 ad=3.192p as=4.452p pd=18.32u ps=27.32u rfmode={varactor_rf} $ 0.16 pf
xmshort3 gate3_p band3 gate3_n vg1 sg13_lv_pmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u $ about 100 ohm at 0.84 v vsg, a q of 25 in a branch of 3% of the tank
xcc2xp tank_p gate2x_p cap_cmim w=6.5u l=6.5u $ 0.063 pf, half of group 3
xrgate2xp gate2x_p vg1 vss rppd w=0.5u l=3.74u $ 2 kohm
xmv2xp vtune gate2x_p vtune vtune sg13_lv_nmos w=8.4u l=0.5u ng=2 ad=1.596p as=2.856p pd=9.16u ps=18.16u rfmode={varactor_rf} $ 0.08 pf
xcc2xn tank_n gate2x_n cap_cmim w=6.5u l=6.5u $ 0.063 pf
xrgate2xn gate2x_n vg1 vss rppd w=0.5u l=3.74u $ 2 kohm
xmv2xn vtune gate2x_n vtune vtune sg13_lv_nmos w=8.4u l=0.5u ng=2 ad=1.596p as=2.856p pd=9.16u ps=18.16u rfmode={varactor_rf} $ 0.08 pf
xmshort2 gate2x_p band2 gate2x_n vg1 sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ half of xmshort3

* band bank, binary from 58 ff a side, about 38 mhz at 4 ghz for the lsb
* an open switch sits at 0.62 v from the 150/50 kohm divider, so its 0.3 v swing neither
* forward-biases a junction nor takes any terminal pair past 1.32 v. A set bit pulls it to vss.
xrb0u vcc sd0 vss rppd w=0.5u l=292u $ 150 kohm, 12.5 ua
xrb0d sd0 vss vss rppd w=0.5u l=97.2u $ 50 kohm, 0.62 v
xmbp0 sd0 band0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ sinks 12.5 ua
xcb0p tank_p b0p cap_cmim w=6.1u l=6.1u $ 58 ff
xrbb0p b0p sd0 vss rppd w=0.5u l=77.7u $ 40 kohm, under 1% of the tank's loss
xcb0n tank_n b0n cap_cmim w=6.1u l=6.1u $ 58 ff
xrbb0n b0n sd0 vss rppd w=0.5u l=77.7u $ 40 kohm
xmsw0 b0p band0 b0n vss sg13_lv_nmos w=15u l=0.13u ng=3 ad=3.6p as=3.6p pd=21.44u ps=21.44u $ 25 ohm on, q of 40 with two 58 ff in series
xrb1u vcc sd1 vss rppd w=0.5u l=292u $ 150 kohm
xrb1d sd1 vss vss rppd w=0.5u l=97.2u $ 50 kohm
xmbp1 sd1 band1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ sinks 12.5 ua
xcb1p tank_p b1p cap_cmim w=8.7u l=8.7u $ 116 ff
xrbb1p b1p sd1 vss rppd w=0.5u l=77.7u $ 40 kohm
xcb1n tank_n b1n cap_cmim w=8.7u l=8.7u $ 116 ff
xrbb1n b1n sd1 vss rppd w=0.5u l=77.7u $ 40 kohm
xmsw1 b1p band1 b1n vss sg13_lv_nmos w=30u l=0.13u ng=6 ad=5.7p as=7.2p pd=32.28u ps=42.88u $ twice the lsb switch
xrb2u vcc sd2 vss rppd w=0.5u l=292u $ 150 kohm
xrb2d sd2 vss vss rppd w=0.5u l=97.2u $ 50 kohm
xmbp2 sd2 band2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ sinks 12.5 ua
xcb2p tank_p b2p cap_cmim w=12.8u l=12.8u $ 246 ff, four lsbs and the 14 ff that the band2 varactors take away
xrbb2p b2p sd2 vss rppd w=0.5u l=77.7u $ 40 kohm
xcb2n tank_n b2n cap_cmim w=12.8u l=12.8u $ 246 ff
xrbb2n b2n sd2 vss rppd w=0.5u l=77.7u $ 40 kohm
xmsw2 b2p band2 b2n vss sg13_lv_nmos w=60u l=0.13u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u $ four times the lsb switch
xrb3u vcc sd3 vss rppd w=0.5u l=292u $ 150 kohm
xrb3d sd3 vss vss rppd w=0.5u l=97.2u $ 50 kohm
xmbp3 sd3 band3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ sinks 12.5 ua
xcb3p tank_p b3p cap_cmim w=18.2u l=18.2u $ 495 ff, eight lsbs and the 31 ff that the band3 varactors take away
xrbb3p b3p sd3 vss rppd w=0.5u l=77.7u $ 40 kohm
xcb3n tank_n b3n cap_cmim w=18.2u l=18.2u $ 495 ff
xrbb3n b3n sd3 vss rppd w=0.5u l=77.7u $ 40 kohm
xmsw3 b3p band3 b3n vss sg13_lv_nmos w=120u l=0.13u ng=24 ad=22.8p as=24.3p pd=129.12u ps=139.72u $ eight times the lsb switch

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
