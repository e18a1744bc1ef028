.subckt bias vcc vdd vss enable bias_ok iref_vco iref_cml iref_output iref_pump

* delta-vbe core
xq1 base base vss vss npn13G2 Nx=1 $ unit emitter at 20 ua, vbe 0.75 v
xq4 stack stack base vss npn13G2 Nx=1 $ second vbe for the ctat follower's base
xq2 ptat_collector base ptat_emitter vss npn13G2 Nx=8 $ eight emitters, 55 mv delta vbe at equal current
xrptat ptat_emitter vss vss rppd w=1u l=10.4u $ 2.75 kohm, 55 mv / 20 ua
xq2c ptat_diode tap60 ptat_collector vss npn13G2 Nx=1 $ holds q2 at vcb near 0
xcptatkick clamp ptat_diode cap_cmim w=11.5u l=11.5u $ 0.2 pf, pulls the diode node down as enable rises, before q2 turns on and drops xq2c's emitter; keeps xq2c under 1.6 v
xmpa ptat_mid ptat_diode vcc vcc sg13_lv_pmos w=10u l=2u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ 20 ua, two 5 um units of 10 ua, vsg 0.66 v
xmca ptat_diode tap50 ptat_mid ptat_mid sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ output cascode density, so mpa sees the outputs' vsd
xmpb stack_top ptat_diode vcc vcc sg13_lv_pmos w=10u l=2u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ 1:1 copy into the diode stack
xmcb1 stack_mid tap60 stack_top stack_top sg13_lv_pmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u $ two cascodes share vcc while the stack is still low
xmcb2 stack tap25 stack_mid stack_mid sg13_lv_pmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u $ in triode once the stack is up
xcstack stack vss cap_cmim w=12u l=12u $ 0.2 pf, without it a slow ramp fails with a step too small at the core's regenerative start

* ctat current
xq5 ctat_collector stack ctat_emitter vss npn13G2 Nx=1 $ follower, emitter one vbe above vss
xrctat ctat_emitter vss vss rppd w=1u l=23u b=5 $ 37 kohm, 0.75 v / 20 ua
xq5c ctat_diode tap75 ctat_collector vss npn13G2 Nx=1 $ keeps q5 out of saturation
xq5hold cascode cascode ctat_emitter vss npn13G2 Nx=8 $ lifts q5's emitter while the core is off, so q5 stays under 1.6 v; reverse biased once q5 runs
xcctatcollector ctat_collector vss cap_cmim w=12u l=12u $ 0.2 pf, keeps q5's collector from following tap75's kick at the start; also slows it as q5 turns on into the hold
xmpc ctat_mid ctat_diode vcc vcc sg13_lv_pmos w=10u l=2u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ 20 ua, same unit as the ptat side
xmcc ctat_diode tap50 ctat_mid ctat_mid sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ output cascode density, as mca

* outputs
* 3 ptat and 7 ctat units for each 100 ua keep i times rppd flat over temperature
xmvcop vco_upper ptat_diode vcc vcc sg13_lv_pmos w=15u l=2u ng=3 ad=3.6p as=3.6p pd=21.44u ps=21.44u $ 30 ua ptat
xmvcoc vco_upper ctat_diode vcc vcc sg13_lv_pmos w=35u l=2u ng=7 ad=7.4p as=7.4p pd=42.96u ps=42.96u $ 70 ua ctat
xmvco1 vco_mid tap50 vco_upper vco_upper sg13_lv_pmos w=40u l=0.5u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u $ 100 ua, vsg 0.55 v
xmvco2 iref_vco cascode vco_mid vco_mid sg13_lv_pmos w=40u l=0.5u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u $ 100 ua, vsg 0.55 v
xmcmlp cml_upper ptat_diode vcc vcc sg13_lv_pmos w=45u l=2u ng=9 ad=9.3p as=9.3p pd=53.72u ps=53.72u $ 90 ua ptat
xmcmlc cml_upper ctat_diode vcc vcc sg13_lv_pmos w=105u l=2u ng=21 ad=20.7p as=20.7p pd=118.3u ps=118.3u $ 210 ua ctat
xmcml1 cml_mid tap50 cml_upper cml_upper sg13_lv_pmos w=120u l=0.5u ng=24 ad=22.8p as=24.3p pd=129.1u ps=139.7u $ 300 ua, vsg 0.55 v
xmcml2 iref_cml cascode cml_mid cml_mid sg13_lv_pmos w=120u l=0.5u ng=24 ad=22.8p as=24.3p pd=129.1u ps=139.7u $ 300 ua, vsg 0.55 v
xmoutp output_upper ptat_diode vcc vcc sg13_lv_pmos w=15u l=2u ng=3 ad=3.6p as=3.6p pd=21.44u ps=21.44u $ 30 ua ptat
xmoutc output_upper ctat_diode vcc vcc sg13_lv_pmos w=35u l=2u ng=7 ad=7.4p as=7.4p pd=42.96u ps=42.96u $ 70 ua ctat
xmout1 output_mid tap50 output_upper output_upper sg13_lv_pmos w=40u l=0.5u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u $ 100 ua, vsg 0.55 v
xmout2 iref_output cascode output_mid output_mid sg13_lv_pmos w=40u l=0.5u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u $ 100 ua, vsg 0.55 v
xmpumpp pump_upper ptat_diode vcc vcc sg13_lv_pmos w=15u l=2u ng=3 ad=3.6p as=3.6p pd=21.44u ps=21.44u $ 30 ua ptat
xmpumpc pump_upper ctat_diode vcc vcc sg13_lv_pmos w=35u l=2u ng=7 ad=7.4p as=7.4p pd=42.96u ps=42.96u $ 70 ua ctat
xmpump1 pump_mid tap50 pump_upper pump_upper sg13_lv_pmos w=40u l=0.5u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u $ 100 ua, vsg 0.55 v
xmpump2 iref_pump cascode pump_mid pump_mid sg13_lv_pmos w=40u l=0.5u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u $ 100 ua, vsg 0.55 v

* cascode taps
* every lv stack from vcc has three devices, so none sees more than 1.32 v while its output is off
xrdiv0 vcc tap75 vss rppd w=0.5u l=19.6u b=5 $ 62.5 kohm of a 250 kohm string, 10 ua
xrdiv1 tap75 tap60 vss rppd w=0.5u l=17.6u b=3 $ 37.5 kohm
xrdiv2 tap60 tap50 vss rppd w=0.5u l=15.6u b=2 $ 25 kohm
xrdiv3 tap50 tap25 vss rppd w=0.5u l=19.6u b=5 $ 62.5 kohm
xrdiv4 tap25 vss vss rppd w=0.5u l=19.6u b=5 $ 62.5 kohm

* the capacitor ladder holds the tap fractions through a 100 ns supply ramp
xcdiv0 vcc tap75 cap_cmim w=16.3u l=16.3u $ 0.4 pf, 0.1 pf over the resistor fraction
xcdiv1 tap75 tap60 cap_cmim w=21.1u l=21.1u $ 0.67 pf
xcdiv2 tap60 tap50 cap_cmim w=25.8u l=25.8u $ 1 pf
xcdiv3 tap50 tap25 cap_cmim w=16.3u l=16.3u $ 0.4 pf
xcdiv4 tap25 vss cap_cmim w=16.3u l=16.3u $ 0.4 pf

* lower cascode bias
xrcascode0 vcc cascode_collector vss rppd w=0.5u l=22.5u b=3 $ 45 kohm, keeps the follower's vce under 1.6 v
xqcascode cascode_collector tap60 cascode vss npn13G2 Nx=1 $ tap60 less one vbe, 0.79 v at every corner
xrcascode1 cascode vss vss rppd w=0.5u l=21.6u b=6 $ 79 kohm, 10 ua
xccascode cascode vss cap_cmim w=18.3u l=18.3u $ 0.5 pf against the output cascodes' gate kicks

* enable
xmenb enable_b enable vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum inverter
xmena enable_b enable vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum inverter
xmclampp clamp enable cascode cascode sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ runs from the cascode bias, so the core stays off without vdd
xmclampn clamp enable vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum inverter
xmclamp base clamp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ holds the core at zero current while enable is low

* core current sense
xq6 sense base vss vss npn13G2 Nx=1 $ copies q1, 20 ua from vdd
xmsense sense sense vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ vsg 0.55 v keeps q6 out of saturation
xmrun running sense vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ 20 ua into 100 kohm, 0.8 v at 8 ua
xrrun running vss vss rppd w=0.5u l=23.6u b=7 $ 100 kohm

* start-up leg
xmstart1 start_a enable_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ open while enable is high
xmstart2 start_b running start_a vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ open while the core is below about 8 ua
xrstart start_b base vss rppd w=0.5u l=19u b=1 $ 20 kohm, about 20 ua into q1

* supply detectors
* one vbe plus 0.1 v ptat puts the vcc threshold between 1.8 and 2.2 v over the corners,
* always above the vcc at which the outputs come within 3% of their final values
xrvcc0 vcc vcc_tap vss rppd w=0.5u l=22.4u b=12 $ 154 kohm, 10 ua
xrvcc1 vcc_tap vss vss rppd w=0.5u l=22.7u b=7 $ 96 kohm, vcc above 2.05 v at 25 c
xqvcc vcc_mirror vcc_tap vcc_emitter vss npn13G2 Nx=1 $ draws more than the 2 ua reference above the threshold
xrvccemitter vcc_emitter vss vss rppd w=0.5u l=18.8u b=4 $ 50 kohm, 0.1 v ptat flattens the vbe threshold
xmvccdiode vcc_mirror vcc_mirror vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u $ wide for weak inversion, so the collector stays within 0.3 v of the base up to vcc 2.625 v
xmvcccopy vcc_ok vcc_mirror vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u $ 1:1 copy of the npn current
xmvccsink vcc_ok sink_ref vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 2 ua ptat reference, wins below the threshold
xmvcclowp vcc_low vcc_ok vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum inverter
xmvcclown vcc_low vcc_ok vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum inverter
xrvccfeedback vcc_ok vcc_low vss rppd w=0.5u l=25u b=39 $ 500 kohm dc path, carries nothing at the inverter's trip point
xrvdd0 vdd vdd_tap vss rppd w=0.5u l=19.6u b=4 $ 50 kohm, 5 ua
xrvdd1 vdd_tap vss vss rppd w=0.5u l=23.8u b=15 $ 190 kohm, vdd above 1.0 v at 25 c
xqvdd vdd_mirror vdd_tap vdd_emitter vss npn13G2 Nx=1 $ draws more than the 2 ua reference above the threshold
xrvddemitter vdd_emitter vss vss rppd w=0.5u l=18.8u b=4 $ 50 kohm, as the vcc detector
xmvdddiode vdd_mirror vdd_mirror vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u $ as on the vcc side
xmvddcopy vdd_ok vdd_mirror vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u $ as on the vcc side
xmvddsink vdd_ok sink_ref vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as on the vcc side
xmvddlowp vdd_low vdd_ok vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum inverter
xmvddlown vdd_low vdd_ok vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum inverter
xrvddfeedback vdd_ok vdd_low vss rppd w=0.5u l=25u b=39 $ as on the vcc side
xmsinkfeed sink_ref sense vdd vdd sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 2 ua ptat from the core sense
xmsinkdiode sink_ref sink_ref vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ turns it into the detectors' sink reference

* settling delay
xmdelay settle sense vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 1 ua into 1 pf, 0.4 us after the currents settle
xcdelay settle vss cap_cmim w=26u l=26u $ 1 pf
xmreset0 settle enable_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ discharges while enable is low
xmreset1 settle vcc_low vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ discharges while vcc is low
xmreset2 settle vdd_low vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ discharges while vdd is low
xmready0p settle_b settle vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum inverter
xmready0n settle_b settle vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum inverter
xmready1p bias_ok settle_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives the controller input
xmready1n bias_ok settle_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the controller input

.ends bias
