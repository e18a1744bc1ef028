.subckt output_buffer vcc vdd vss iref_output in_p in_n out

* reference
xqref iref_output iref_output eref vss npn13G2 Nx=1 $ npn reference device, 100 ua
xrref eref vss vss rppd w=1u l=7.5u $ 2 kohm, 0.2 v at 100 ua

* input followers
* one vbe of shift lets the pair below swing 0.6 v without forward-biasing its collectors
xqfollowp vcc in_p follow_p vss npn13G2 Nx=1 $ 50 ua, drives only the pair's bases
xqfollown vcc in_n follow_n vss npn13G2 Nx=1 $ 50 ua, drives only the pair's bases
xrdropp follow_p sink_p vss rppd w=1u l=7.5u $ 2 kohm drops 0.1 v, which holds the source's vce under 1.6 v at ff
xqsourcep sink_p iref_output esourcep vss npn13G2 Nx=1 $ half the reference current
xrsourcep esourcep vss vss rppd w=0.5u l=8.2u $ 4.4 kohm, 0.2 v plus the 18 mv lower vbe at 50 ua
xrdropn follow_n sink_n vss rppd w=1u l=7.5u $ 2 kohm drops 0.1 v, which holds the source's vce under 1.6 v at ff
xqsourcen sink_n iref_output esourcen vss npn13G2 Nx=1 $ half the reference current
xrsourcen esourcen vss vss rppd w=0.5u l=8.2u $ 4.4 kohm, 0.2 v plus the 18 mv lower vbe at 50 ua

* input pair
* the off side's vce is two vbe less the shared drop, 1.6 v at ff with 0.2 v, so the shared
* resistor drops 0.3 v and the loads swing 0.6 v, which keeps the on side's collector where it was
xrshared vcc load vss rppd w=1u l=3.62u $ 1 kohm drops 0.3 v at 300 ua
xrloadp load stage_p vss rppd w=1u l=7.5u $ 2 kohm, 0.6 v swing at 300 ua
xrloadn load stage_n vss rppd w=1u l=7.5u $ 2 kohm, 0.6 v swing at 300 ua
xqpairp stage_n follow_p pair_tail vss npn13G2 Nx=1 $ 300 ua, smallest emitter
xqpairn stage_p follow_n pair_tail vss npn13G2 Nx=1 $ 300 ua, smallest emitter
xqtail pair_tail iref_output etail vss npn13G2 Nx=3 $ three times the reference at equal density
xrtail etail vss vss rppd w=3u l=7.5u $ 670 ohm, a third of the reference resistor

* coupling into the vdd domain
* the integrator sets the mean level of threshold through xrtrim, which moves both crossings
xccouple stage_n threshold cap_cmim w=8.15u l=8.15u $ 100 ff against about 5 ff at the gate
xrtrim trim threshold vss rppd w=0.5u l=96u $ 50 kohm, 5 ns with the coupling capacitor

* converter
xmn1 first threshold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum, loads threshold lightly
xmp1 first threshold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice the nmos, trip near vdd/2
xmn2 second first vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ fan-out of 2 from the first stage
xmp2 second first vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u $ twice the nmos
xmn3 out second vss vss sg13_lv_nmos w=3u l=0.13u ng=4 ad=0.57p as=0.795p pd=4.52u ps=6.62u $ 70 ff of buf_8, wire and sense, 60 ps edges (20 to 80 %) at tt
xmp3 out second vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4 ad=1.14p as=1.59p pd=7.52u ps=11.12u $ twice the nmos
xmnb out_b out vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum, drives only its sense resistor
xmpb out_b out vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice the nmos

* duty sense
xrsensep out sense_p vss rppd w=0.5u l=67.3u $ 35 kohm, 7 ns with 200 ff, about 40 mv ripple
xcsensep sense_p vss cap_cmim w=11.5u l=11.5u $ 200 ff
xrsensen out_b sense_n vss rppd w=0.5u l=67.3u $ 35 kohm, 7 ns with 200 ff, about 40 mv ripple
xcsensen sense_n vss cap_cmim w=11.5u l=11.5u $ 200 ff

* integrator bias
xqbias pbias iref_output ebias vss npn13G2 Nx=1 $ 10 ua, a tenth of the reference
xrebias ebias vss vss rppd w=0.5u l=50u $ 26 kohm, 0.2 v plus the 60 mv lower vbe at 10 ua
xmpbias pbias pbias vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ 10 ua diode, wide for low vsg, which keeps xqbias out of saturation at ss
xmpmirror nbias pbias vdd vdd sg13_lv_pmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 3 ua, 0.3 of the diode
xmnbias nbias nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 3 ua diode
xmntail ota_tail nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 3 ua tail, 1:1

* integrator
* sense_p above sense_n raises trim, which lowers the duty cycle at out
xmninp ota_mirror sense_p ota_tail vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ weak inversion at 1.5 ua, 8 um2 for low offset
xmninn trim sense_n ota_tail vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ weak inversion at 1.5 ua, 8 um2 for low offset
xmpload ota_mirror ota_mirror vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ long for output resistance, 4 um2 for low offset
xmpout trim ota_mirror vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ long for output resistance, 4 um2 for low offset
xrzero trim trim_zero vss rppd w=0.5u l=38.3u $ 20 kohm, a zero at 16 ns with xcint damps the loop
xcint trim_zero vss cap_cmim w=23.1u l=23.1u $ 0.8 pf, settles a 15 mv error in about 60 ns at ss
xcripple trim vss cap_cmim w=5.77u l=5.77u $ 50 ff holds the ripple fed back through xrtrim near 30 mv

.ends output_buffer
