.subckt cmos_to_cml vcc vdd vss in out_p out_n

* self bias
* the reference current is vcc less one vbe over rppd, so the swing is a resistor ratio
xrtop vcc tap vss rppd w=0.5u l=13.4u $ 7.1 kohm
xrmid tap nbias vss rppd w=0.5u l=52u $ 27 kohm, 47 ua in all
xqbias nbias nbias ebias vss npn13G2 Nx=1 $ reference device, as the cml blocks use
xrbias ebias vss vss rppd w=1u l=7.5u $ 2 kohm

* cascode bias
* two vbe above vss, so an off switch's drain sits one small vbe below them whatever vcc does
xrstack vcc cascode vss rppd w=0.5u l=15.6u $ 8 kohm, 70 to 180 ua over the corners
xqstack1 cascode cascode stack vss npn13G2 Nx=1 $ diode
xqstack2 stack stack vss vss npn13G2 Nx=1 $ diode, about 0.5 kohm for the two
xcbypass cascode vss cap_cmim w=8u l=8u $ 96 ff

* input inverter
xminn in_b in vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ holds in_b against the kick from the 4 um switch
xminp in_b in vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=1 as=0.7616p ad=0.7616p ps=5.16u pd=5.16u $ 1.5 times the nmos

* switch pair
xqtail tail nbias etail vss npn13G2 Nx=6 $ 280 ua, six reference units
xrtail etail vss vss rppd w=6u l=7.5u $ 2 kohm / 6
xmsp drain_p in tail vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ wide, so the tail keeps 0.3 v across it
xmsn drain_n in_b tail vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xmsp
* the bleed keeps an off cascode conducting, so its switch's drain cannot float up to the cascode bias
xrbleedp drain_p vss vss rppd w=0.5u l=30u b=3 $ 60 kohm, 10 to 20 ua
xrbleedn drain_n vss vss rppd w=0.5u l=30u b=3 $ 60 kohm

* cascodes and loads
* vce reaches about 2 v at high vcc, with the base held at about 0.5 kohm by the diode stack
xqcp out_n cascode drain_p vss npn13G2 Nx=1 $ in high pulls out_n down
xqcn out_p cascode drain_n vss npn13G2 Nx=1 $ as xqcp
xrlp vcc out_p vss rppd w=1u l=3.2u $ 900 ohm, about 0.3 v swing
xrln vcc out_n vss rppd w=1u l=3.2u $ 900 ohm
.ends cmos_to_cml
