.subckt cmos_to_cml vcc vdd vss in out_p out_n

* self bias
* the reference current is vcc less one vbe over rppd, so the swing is a resistor ratio
xrtop vcc tap vss rppd w=0.5u l=13.4u $ 7.1 kohm
xrmid tap nbias vss rppd w=0.5u l=52u $ 27 kohm, 47 ua in all
xqbias nbias nbias ebias vss npn13G2 Nx=1 $ reference device, as the cml blocks use
xrbias ebias vss vss rppd w=1u l=7.5u $ 2 kohm

* cascode bias
* the cascodes see up to 2.1 v collector to emitter, so a follower and a capacitor hold their bases
xqfol vcc tap cascode vss npn13G2 Nx=1 $ tap less one vbe, near 1.4 v
xqsink cascode nbias esink vss npn13G2 Nx=2 $ 100 ua keeps the follower's output at 260 ohm
xrsink esink vss vss rppd w=2u l=7.5u $ 2 kohm / 2
xcbypass cascode vss cap_cmim w=8u l=8u $ 96 ff

* input inverter
xminn in_b in vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ holds in_b against the kick from the 4 um switch
xminp in_b in vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=1 as=0.7616p ad=0.7616p ps=5.16u pd=5.16u $ 1.5 times the nmos

* switch pair
xqtail tail nbias etail vss npn13G2 Nx=6 $ 280 ua, six reference units
xrtail etail vss vss rppd w=6u l=7.5u $ 2 kohm / 6
xmsp drain_p in tail vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ wide, so the tail keeps 0.3 v across it
xmsn drain_n in_b tail vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xmsp

* cascodes and loads
* the cascodes keep the switches' drains under 1.2 v
xqcp out_n cascode drain_p vss npn13G2 Nx=1 $ in high pulls out_n down
xqcn out_p cascode drain_n vss npn13G2 Nx=1 $ as xqcp
xrlp vcc out_p vss rppd w=1u l=3.2u $ 900 ohm, about 0.3 v swing
xrln vcc out_n vss rppd w=1u l=3.2u $ 900 ohm
.ends cmos_to_cml
