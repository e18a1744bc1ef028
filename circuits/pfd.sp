.subckt pfd vdd vss ref fb up up_b dn dn_b

* input buffers
xnri ref_b ref vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ slow fall, so the kick through the next inverter keeps ck above -50 mv at ff (tables: sg13_lv_nmos_tt.csv, l 0.13 um, vgs 1.2 v, id/w 406 ua/um, 0.2 ma)
xpri ref_b ref vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ slow rise, so ck stays under vdd + 50 mv; not smaller, its delay mismatch adds to the static phase error (tables: sg13_lv_pmos_tt.csv, l 0.13 um, vgs 1.2 v, id/w 167 ua/um, 84 ua)
xnrc ck_r ref_b vss vss sg13_lv_nmos w=2.22u l=0.13u ng=3 ad=0.5328p as=0.5328p pd=4.4u ps=4.4u $ holds ck low while ref_b falls (tables: sg13_lv_nmos_tt.csv, l 0.13 um, vgs 1.2 v, id/w 406 ua/um, 0.9 ma)
xprc ck_r ref_b vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.4256p as=0.7616p pd=3u ps=5.84u $ holds ck high against y's reset edge through xnre (tables: sg13_lv_pmos_tt.csv, l 0.13 um, vgs 1.2 v, id/w 167 ua/um, 0.37 ma)
xnfi fb_b fb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ same as the ref side
xpfi fb_b fb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ same as the ref side
xnfc ck_f fb_b vss vss sg13_lv_nmos w=2.22u l=0.13u ng=3 ad=0.5328p as=0.5328p pd=4.4u ps=4.4u $ same as the ref side
xpfc ck_f fb_b vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.4256p as=0.7616p pd=3u ps=5.84u $ same as the ref side

* ref register
xpra x_r ck_r vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ arms x while the clock is low, slowly, so x's rise kicks the floating y little
xnrr x_r rst vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ the channel charge it leaves on x at the end of reset sets x's undershoot, 40 mv at ff
xnrk x_r y_r vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ 2 ua keeper, pulls x back to ground after reset coupling, loses to xpra
xpry y_r x_r vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u $ part of the reset path
xnre y_r ck_r m_r vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ evaluate stack, narrower than xnrx to couple less of y's reset edge into ck
xnrx m_r x_r vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ evaluate stack, y must settle low before the reset arrives or mismatch moves the pulses
xpryk y_r q_r vdd vdd sg13_lv_pmos w=0.2u l=0.5u ad=0.068p as=0.068p pd=1.08u ps=1.08u $ weak keeper, y floats high while the clock is low
xnrq q_r y_r vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.2812p as=0.5032p pd=2.24u ps=4.32u $ the and, the keeper and both output paths, edges slow enough for q_fb
xprq q_r y_r vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.4256p as=0.7616p pd=3u ps=5.84u $ 1.5 times the nmos width, so q_r rises slower than it falls (tables: on-current 2.4 to 1 at tt)

* fb register
xpfa x_f ck_f vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ same as the ref register
xnfr x_f rst vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same as the ref register
xnfk x_f y_f vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ same as the ref register
xpfy y_f x_f vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u $ same as the ref register
xnfe y_f ck_f m_f vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ same as the ref register
xnfx m_f x_f vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ same as the ref register
xpfyk y_f q_f vdd vdd sg13_lv_pmos w=0.2u l=0.5u ad=0.068p as=0.068p pd=1.08u ps=1.08u $ same as the ref register
xnfq q_f y_f vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.2812p as=0.5032p pd=2.24u ps=4.32u $ same as the ref register
xpfq q_f y_f vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.4256p as=0.7616p pd=3u ps=5.84u $ same as the ref register

* reset and
* the and drives both reset gates itself: its output falls slowly, so the reset devices leave
* little channel charge on x, and no delay inverter with its own miller kick sits in the loop
xnfi2 q_fb q_f vss vss sg13_lv_nmos w=2.22u l=0.13u ng=3 ad=0.5328p as=0.5328p pd=4.4u ps=4.4u $ opens the and's pmos half with q_f
xpfi2 q_fb q_f_slow vdd vdd sg13_lv_pmos w=3.36u l=0.13u ng=3 ad=0.8064p as=0.8064p pd=5.92u ps=5.92u $ 1.5 times the nmos width; lets go of q_fb late as q_f rises, so xnfi2's miller kick stays under vdd + 60 mv at ss, -40 c, 1.26 v
xrfi2 q_f q_f_slow vss rppd w=0.5u l=3.8u $ 2 kohm into xpfi2's gate only, so q_fb still falls as soon as q_f rises
xnan rst q_f q_r vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u $ pass-gate and, so no stacked node floats and bootstraps past 1.32 v
xpan rst q_fb q_r vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ lifts rst past the level xnan's body effect leaves, most of the reset delay at -40 c; wide enough to win back xnak's load
xnaz rst q_fb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds the and low while q_f is low
xnak q_fb rst vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ holds q_fb low while rst is high, against q_f's fall through xpfi2 and q_r's through xpan; xpfi2 outpulls it once q_f is low, and rst stays up about 80 ps longer

* up outputs
xnua ua q_r vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.2812p as=0.5032p pd=2.24u ps=4.32u $ taper toward the pump's switch gates
xpua ua q_r vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.4256p as=0.7616p pd=3u ps=5.84u $ taper
xnuo up ua vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=0.5624p as=0.7844p pd=4.48u ps=6.56u $ 45 ff of switch gates and wire, fast fall (tables: sg13_lv_nmos_tt.csv, l 0.13 um, vgs 1.2 v, id/w 406 ua/um, 1.2 ma, 22 ps to vdd/2)
xpuo up ua vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.4256p as=0.7616p pd=3u ps=5.84u $ weak rise, so the pump's pmos switches make before they break (tables: sg13_lv_pmos_tt.csv, l 0.13 um, vgs 1.2 v, id/w 167 ua/um, 0.37 ma, 72 ps to vdd/2)
xnut ub vdd q_r vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.2812p as=0.5032p pd=2.24u ps=4.32u $ always-on pass gate in place of an inversion, keeps the pair aligned
xput ub vss q_r vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.4256p as=0.7616p pd=3u ps=5.84u $ pass gate, pmos half
xnubo up_b ub vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=0.5624p as=0.7844p pd=4.48u ps=6.56u $ fast fall, same as up
xpubo up_b ub vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.4256p as=0.7616p pd=3u ps=5.84u $ weak rise, same as up

* dn outputs
xnda da q_f vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.2812p as=0.5032p pd=2.24u ps=4.32u $ taper toward the pump's switch gates
xpda da q_f vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.4256p as=0.7616p pd=3u ps=5.84u $ taper
xndo dn da vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.2812p as=0.5032p pd=2.24u ps=4.32u $ weak fall, so the pump's nmos switches make before they break (tables: sg13_lv_nmos_tt.csv, l 0.13 um, vgs 1.2 v, id/w 406 ua/um, 0.6 ma, 45 ps to vdd/2)
xpdo dn da vdd vdd sg13_lv_pmos w=4.48u l=0.13u ng=4 ad=0.8512p as=1.187p pd=6u ps=8.84u $ 45 ff of switch gates and wire, fast rise (tables: sg13_lv_pmos_tt.csv, l 0.13 um, vgs 1.2 v, id/w 167 ua/um, 0.75 ma, 36 ps to vdd/2)
xndt db vdd q_f vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.2812p as=0.5032p pd=2.24u ps=4.32u $ always-on pass gate in place of an inversion, keeps the pair aligned
xpdt db vss q_f vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.4256p as=0.7616p pd=3u ps=5.84u $ pass gate, pmos half
xndbo dn_b db vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.2812p as=0.5032p pd=2.24u ps=4.32u $ weak fall, same as dn
xpdbo dn_b db vdd vdd sg13_lv_pmos w=4.48u l=0.13u ng=4 ad=0.8512p as=1.187p pd=6u ps=8.84u $ fast rise, same as dn

.ends pfd
