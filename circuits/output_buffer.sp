.subckt output_buffer vcc vdd vss iref_output in_p in_n enable clk_en out

* reference
xqref iref_output iref_output eref vss npn13G2 Nx=1 $ npn reference device, 100 ua
xcbypass iref_output vss cap_cmim w=26u l=26u $ 1 pf keeps the gate's and converter's edges off the bias line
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
xmntrim_clock trimmed second vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u $ drives the gate, its copy and the flip-flop's clock, 15 um of gates
xmptrim_clock trimmed second vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ twice the nmos
xw_trimmed trimmed vss cparasitic c=3f

* gate
* q changes only after trimmed has fallen, so out = trimmed and q never cuts a pulse. Left floating,
* gate_mid is kicked below ground as q falls and xmngate_clock then sees vdd plus the kick.
xmngate_clock gated_b trimmed gate_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ two in series act as the 1 um nmos of an inverter
xmngate_enable gate_mid q vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ two in series act as the 1 um nmos of an inverter
xmpgate_clock gated_b trimmed vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u $ holds gated_b within 40 mv of vdd against trimmed's kick at ff
xmpgate_enable gated_b q vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u $ as xmpgate_clock
xmpgate_mid gate_mid q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u $ holds gate_mid at vdd while the gate is shut, within 40 mv as trimmed rises at ff
xw_gated_b gated_b vss cparasitic c=2f
xcgated_b gated_b vss cap_cmim w=2.83u l=2.83u $ 12 ff, trimmed's miller kick on gated_b reached 60 mv either way at -40 c and vdd 1.26 v with 6 ff

* output stage
xmn3 out gated_b vss vss sg13_lv_nmos w=3u l=0.13u ng=4 ad=0.57p as=0.795p pd=4.52u ps=6.62u $ 65 ff of buf_8 and wire, 60 ps edges (20 to 80 %) at tt
xmp3 out gated_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4 ad=1.14p as=1.59p pd=7.52u ps=11.12u $ twice the nmos

* sense copy of the gate and output stage at half size
* the integrator must see the clock with the gate's and output stage's distortion, and keep running
* while the gate is shut, so it senses this copy, whose enable input is tied high
xmncopy_clock copy_gated_b trimmed copy_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ half of xmngate_clock
xmncopy_enable copy_mid vdd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ half of xmngate_enable
xmpcopy_clock copy_gated_b trimmed vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ half of xmpgate_clock
xmpcopy_enable copy_gated_b vdd vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ half of xmpgate_enable, off, for its drain
xw_copy_gated_b copy_gated_b vss cparasitic c=1f
xccopy_gated_b copy_gated_b vss cap_cmim w=2u l=2u $ 6 ff, half of xcgated_b
xmncopy copy copy_gated_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u $ half of xmn3
xmpcopy copy copy_gated_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u $ half of xmp3
xmncopy_load vss copy vss vss sg13_lv_nmos w=1.11u l=0.13u ng=1 ad=0.377p as=0.377p pd=2.9u ps=2.9u $ half the input nmos of buf_8
xmpcopy_load vdd copy vdd vdd sg13_lv_pmos w=1.68u l=0.13u ng=1 ad=0.571p as=0.571p pd=4.04u ps=4.04u $ half the input pmos of buf_8
xccopy copy vss cap_cmim w=3.9u l=3.9u $ 23 ff, half the 50 ff wire less the inverter below
xmnb copy_b copy vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum, drives only its sense resistor
xmpb copy_b copy vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice the nmos

* duty sense
xrsensep copy sense_p vss rppd w=0.5u l=67.3u $ 35 kohm, 7 ns with 200 ff, about 40 mv ripple
xcsensep sense_p vss cap_cmim w=11.5u l=11.5u $ 200 ff
xrsensen copy_b sense_n vss rppd w=0.5u l=67.3u $ 35 kohm, 7 ns with 200 ff, about 40 mv ripple
xcsensen sense_n vss cap_cmim w=11.5u l=11.5u $ 200 ff
* joined while enable is low, so that the integrator starts from the preset without a kick from
* a still clock's sense levels
xmnsense_short sense_p clear sense_n vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u $ about 2 kohm, 35 mv apart with the copy at a rail
xmpsense_short sense_p enable sense_n vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u $ about 2 kohm, 35 mv apart with the copy at a rail

* enable and local clock
xmnclear clear enable vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum
xmpclear clear enable vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice the nmos
xmnclock_b clock_b trimmed vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the pass gates and xmnclock_b_load
xmpclock_b clock_b trimmed vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u $ twice the nmos
xmnclock_b_load vss clock_b vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ about 10 ff, so the next inverter's miller kick stays under 60 mv at ff
xmnclock clock clock_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the pass gates and xmnclock_load
xmpclock clock clock_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u $ twice the nmos
xmnclock_load vss clock vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ about 10 ff, so its own driver's miller kick stays under 60 mv at ff

* clk_en synchronizer, two flip-flops taken on the falling edge of trimmed and cleared while enable
* is low. clk_en is asynchronous to the output clock, and a first stage caught mid-edge has a whole
* period to settle before the second stage, which drives the gate, takes it.
* master, open while clock is high
xmnmaster_pass master clock clk_en vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum, a wider gate loads clock and delays its edge behind clock_b's
xmpmaster_pass master clock_b clk_en vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum, as the nmos
xmnmaster_a master_b master master_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ series pair of a minimum nand
xmnmaster_b master_mid enable vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ series pair of a minimum nand
xmpmaster_a master_b master vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum nand
xmpmaster_b master_b enable vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum nand
xmpmaster_mid master_mid enable vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum, holds master_mid at vdd while cleared, as xmpgate_mid does for gate_mid
xmnmaster_keep master_keep master_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum
xmpmaster_keep master_keep master_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice the nmos
xmnmaster_keep_load vss master_keep vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ about 5 ff, the minimum inverter's own miller kick reached 0.11 v at slow_cold
xmnmaster_hold master clock_b master_keep vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum
xmpmaster_hold master clock master_keep vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum
xmnmaster_load vss master vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ about 5 ff, keeps the pass gates' charge from lifting master past the rails and lets it settle in 0.39 ns at ss
xmpmaster_load vdd master vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ about 5 ff while master is low, where the nmos load has no channel

* slave, open while clock is low
xmnslave_pass slave clock_b master_b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum
xmpslave_pass slave clock master_b vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum
xmnsync_slave sync slave vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ holds sync at ground against the gate's coupling
xmnsync_clear sync clear vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xmnsync_slave
xmpsync_clear sync_mid clear vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ series pair, holds sync at vdd against the gate's coupling
xmpsync_slave sync slave sync_mid vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ series pair, holds sync at vdd against the gate's coupling
xmnsync_mid sync_mid clear vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum, holds sync_mid at ground while cleared, else clear's edge kicks it past vdd
xmnslave_keep slave_keep sync vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum
xmpslave_keep slave_keep sync vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice the nmos
xmnslave_keep_load vss slave_keep vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ about 5 ff, the minimum inverter's own miller kick reached 0.11 v at slow_cold
xmnslave_hold slave clock slave_keep vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum
xmpslave_hold slave clock_b slave_keep vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum
xmnslave_load vss slave vss vss sg13_lv_nmos w=1.5u l=1u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ about 15 ff, also takes the kick of the stack node above it as clear falls
xw_sync sync vss cparasitic c=2f

* second stage, which drives the gate
xmnlate_master_pass late_master clock sync vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum, a wider gate loads clock and delays its edge behind clock_b's
xmplate_master_pass late_master clock_b sync vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum, as the nmos
xmnlate_master_a late_master_b late_master late_master_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ series pair of a minimum nand
xmnlate_master_b late_master_mid enable vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ series pair of a minimum nand
xmplate_master_a late_master_b late_master vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum nand
xmplate_master_b late_master_b enable vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum nand
xmplate_master_mid late_master_mid enable vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum, holds late_master_mid at vdd while cleared, as xmpgate_mid does for gate_mid
xmnlate_master_keep late_master_keep late_master_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum
xmplate_master_keep late_master_keep late_master_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice the nmos
xmnlate_master_keep_load vss late_master_keep vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ about 5 ff, the minimum inverter's own miller kick reached 0.11 v at slow_cold
xmnlate_master_hold late_master clock_b late_master_keep vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum
xmplate_master_hold late_master clock late_master_keep vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum
xmnlate_master_load vss late_master vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ about 5 ff, keeps the pass gates' charge from lifting late_master past the rails and lets it settle in 0.39 ns at ss
xmplate_master_load vdd late_master vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ about 5 ff while late_master is low, where the nmos load has no channel
xmnlate_slave_pass late_slave clock_b late_master_b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum
xmplate_slave_pass late_slave clock late_master_b vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum
xmnq_slave q late_slave vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ holds q at ground against the gate's coupling
xmnq_clear q clear vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xmnsync_slave
xmpq_clear q_mid clear vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ series pair, holds q at vdd against the gate's coupling
xmpq_slave q late_slave q_mid vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ series pair, holds q at vdd against the gate's coupling
xmnq_mid q_mid clear vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum, holds q_mid at ground while cleared, else clear's edge kicks it past vdd
xmnlate_slave_keep late_slave_keep q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum
xmplate_slave_keep late_slave_keep q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice the nmos
xmnlate_slave_keep_load vss late_slave_keep vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ about 5 ff, the minimum inverter's own miller kick reached 0.11 v at slow_cold
xmnlate_slave_hold late_slave clock late_slave_keep vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum
xmplate_slave_hold late_slave clock_b late_slave_keep vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum
xmnlate_slave_load vss late_slave vss vss sg13_lv_nmos w=1.5u l=1u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ about 15 ff, also takes the kick of the stack node above it as clear falls
xw_q q vss cparasitic c=2f

* trim preset
* two copies of the first inverter with input and output joined sit at its trip point, the middle of
* the trim range, and set both integrator nodes while enable is low
xmnpreset preset preset vss vss sg13_lv_nmos w=1u l=0.13u ng=2 ad=0.19p as=0.34p pd=1.76u ps=3.36u $ two fingers of xmn1
xmppreset preset preset vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u $ two fingers of xmp1
xmnpreset_trim trim clear preset vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ about 3 kohm at mid-rail
xmppreset_trim trim enable preset vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ about 3 kohm at mid-rail
xmnpreset_zero trim_zero clear preset vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ sets xcint directly, not through xrzero
xmppreset_zero trim_zero enable preset vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ sets xcint directly, not through xrzero

* integrator bias
xqbias pbias iref_output ebias vss npn13G2 Nx=1 $ 10 ua, a tenth of the reference
xrebias ebias vss vss rppd w=0.5u l=50u $ 26 kohm, 0.2 v plus the 60 mv lower vbe at 10 ua
xmpbias pbias pbias vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ 10 ua diode, wide for low vsg, which keeps xqbias out of saturation at ss
xmpmirror nbias pbias vdd vdd sg13_lv_pmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 3 ua, 0.3 of the diode
xmnbias nbias nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 3 ua diode
xmntail ota_sink nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 3 ua tail, 1:1
xmnrun ota_tail enable ota_sink vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ opens the tail while enable is low, which leaves trim to the preset

* integrator
* sense_p above sense_n raises trim, which lowers the duty cycle at trimmed and so at out
xmninp ota_mirror sense_p ota_tail vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ weak inversion at 1.5 ua, 8 um2 for low offset
xmninn trim sense_n ota_tail vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ weak inversion at 1.5 ua, 8 um2 for low offset
xmpload ota_mirror ota_mirror vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ long for output resistance, 4 um2 for low offset
xmpout trim ota_mirror vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ long for output resistance, 4 um2 for low offset
xrzero trim trim_zero vss rppd w=0.5u l=38.3u $ 20 kohm, a zero at 16 ns with xcint damps the loop
xcint trim_zero vss cap_cmim w=23.1u l=23.1u $ 0.8 pf, settles a 15 mv error in about 60 ns at ss
xcripple trim vss cap_cmim w=5.77u l=5.77u $ 50 ff holds the ripple fed back through xrtrim near 30 mv

.ends output_buffer
