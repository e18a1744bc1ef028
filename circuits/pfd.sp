.subckt pfd vdd vss ref fb up up_b dn dn_b

* input buffers
xnri ref_b ref vss vss sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u $ inv_1 size, presents 3 ff to the clock wire
xpri ref_b ref vdd vdd sg13_lv_pmos w=1.12u l=0.13u ad=0.3808p as=0.3808p pd=2.92u ps=2.92u $ inv_1 size
xnrc ck_r ref_b vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.2812p as=0.5032p pd=2.24u ps=4.32u $ three register gates and the keeper, about 8 ff
xprc ck_r ref_b vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.4256p as=0.7616p pd=3u ps=5.84u $ 1.5 mobility ratio
xnfi fb_b fb vss vss sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u $ same as the ref side
xpfi fb_b fb vdd vdd sg13_lv_pmos w=1.12u l=0.13u ad=0.3808p as=0.3808p pd=2.92u ps=2.92u $ same as the ref side
xnfc ck_f fb_b vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.2812p as=0.5032p pd=2.24u ps=4.32u $ same as the ref side
xpfc ck_f fb_b vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.4256p as=0.7616p pd=3u ps=5.84u $ same as the ref side

* ref register
xpra x_r ck_r vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ arms x while the clock is low, loses to xnrr if both are on
xnrr x_r rst vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u $ part of the reset path, 150 ps at ff
xnrk x_r y_r vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ 2 ua keeper, pulls x back to ground after reset coupling, loses to xpra
xpry y_r x_r vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u $ part of the reset path
xnre y_r ck_r m_r vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ evaluate stack, clock to q in about 40 ps
xnrx m_r x_r vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ evaluate stack
xpryk y_r q_r vdd vdd sg13_lv_pmos w=0.2u l=0.5u ad=0.068p as=0.068p pd=1.08u ps=1.08u $ weak keeper, y floats high while the clock is low
xnrq q_r y_r vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=0.5624p as=0.7844p pd=4.48u ps=6.56u $ the and, the keeper and both output paths, about 15 ff
xprq q_r y_r vdd vdd sg13_lv_pmos w=4.48u l=0.13u ng=4 ad=0.8512p as=1.187p pd=6u ps=8.84u $ 1.5 mobility ratio

* fb register
xpfa x_f ck_f vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ same as the ref register
xnfr x_f rst vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u $ same as the ref register
xnfk x_f y_f vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ same as the ref register
xpfy y_f x_f vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u $ same as the ref register
xnfe y_f ck_f m_f vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ same as the ref register
xnfx m_f x_f vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ same as the ref register
xpfyk y_f q_f vdd vdd sg13_lv_pmos w=0.2u l=0.5u ad=0.068p as=0.068p pd=1.08u ps=1.08u $ same as the ref register
xnfq q_f y_f vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=0.5624p as=0.7844p pd=4.48u ps=6.56u $ same as the ref register
xpfq q_f y_f vdd vdd sg13_lv_pmos w=4.48u l=0.13u ng=4 ad=0.8512p as=1.187p pd=6u ps=8.84u $ same as the ref register

* reset nand (pass-gate and and inverter) and delay
xnfi2 q_fb q_f vss vss sg13_lv_nmos w=2.22u l=0.13u ng=3 ad=0.5328p as=0.5328p pd=4.4u ps=4.4u $ opens the and's pmos half with q_f
xpfi2 q_fb q_f vdd vdd sg13_lv_pmos w=3.36u l=0.13u ng=3 ad=0.8064p as=0.8064p pd=5.92u ps=5.92u $ 1.5 mobility ratio
xnan rst_a q_f q_r vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u $ pass-gate and, so no stacked node floats and bootstraps past 1.32 v
xpan rst_a q_fb q_r vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ pass-gate and, pmos half
xnaz rst_a q_fb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds the and low while q_f is low
xnd2 rst_b rst_a vss vss sg13_lv_nmos w=2.22u l=0.13u ng=3 ad=0.5328p as=0.5328p pd=4.4u ps=4.4u $ part of the reset delay
xpd2 rst_b rst_a vdd vdd sg13_lv_pmos w=3.36u l=0.13u ng=3 ad=0.8064p as=0.8064p pd=5.92u ps=5.92u $ part of the reset delay
xnd3 rst rst_b vss vss sg13_lv_nmos w=2.22u l=0.13u ng=3 ad=0.5328p as=0.5328p pd=4.4u ps=4.4u $ both registers' reset gates, about 8 ff
xpd3 rst rst_b vdd vdd sg13_lv_pmos w=4.48u l=0.13u ng=4 ad=0.8512p as=1.187p pd=6u ps=8.84u $ 1.5 mobility ratio

* up outputs
xnua ua q_r vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.2812p as=0.5032p pd=2.24u ps=4.32u $ taper toward the pump's switch gates
xpua ua q_r vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.4256p as=0.7616p pd=3u ps=5.84u $ taper
xnuo up ua vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=0.5624p as=0.7844p pd=4.48u ps=6.56u $ 45 ff of switch gates and wire, fast fall
xpuo up ua vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.4256p as=0.7616p pd=3u ps=5.84u $ weak rise, so the pump's pmos switches make before they break
xnut ub vdd q_r vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.2812p as=0.5032p pd=2.24u ps=4.32u $ always-on pass gate in place of an inversion, keeps the pair aligned
xput ub vss q_r vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.4256p as=0.7616p pd=3u ps=5.84u $ pass gate, pmos half
xnubo up_b ub vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=0.5624p as=0.7844p pd=4.48u ps=6.56u $ fast fall, same as up
xpubo up_b ub vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.4256p as=0.7616p pd=3u ps=5.84u $ weak rise, same as up

* dn outputs
xnda da q_f vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.2812p as=0.5032p pd=2.24u ps=4.32u $ taper toward the pump's switch gates
xpda da q_f vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.4256p as=0.7616p pd=3u ps=5.84u $ taper
xndo dn da vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.2812p as=0.5032p pd=2.24u ps=4.32u $ weak fall, so the pump's nmos switches make before they break
xpdo dn da vdd vdd sg13_lv_pmos w=4.48u l=0.13u ng=4 ad=0.8512p as=1.187p pd=6u ps=8.84u $ 45 ff of switch gates and wire, fast rise
xndt db vdd q_f vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.2812p as=0.5032p pd=2.24u ps=4.32u $ always-on pass gate in place of an inversion, keeps the pair aligned
xpdt db vss q_f vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.4256p as=0.7616p pd=3u ps=5.84u $ pass gate, pmos half
xndbo dn_b db vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.2812p as=0.5032p pd=2.24u ps=4.32u $ weak fall, same as dn
xpdbo dn_b db vdd vdd sg13_lv_pmos w=4.48u l=0.13u ng=4 ad=0.8512p as=1.187p pd=6u ps=8.84u $ fast rise, same as dn

.ends pfd
