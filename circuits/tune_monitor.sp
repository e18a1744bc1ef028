.subckt tune_monitor vdd vss vtune tune_low tune_high

* threshold divider
xrtop vdd th_high vss rppd w=0.5u l=20u b=4 $ 5 of 24 equal segments, 0.25 v below vdd
xrmid th_high th_low vss rppd w=0.5u l=20u b=13 $ 14 segments, 245 kohm in all, 4.9 ua
xrbot th_low vss vss rppd w=0.5u l=20u b=4 $ 5 of 24 segments, 0.25 v at 1.2 v

* self bias
xrbias vdd nbias vss rppd w=0.5u l=20u b=15 $ 170 kohm, 5 ua from vdd less one vgs
xmbias nbias nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ vgs 0.36 v at 5 ua
xmpmirror pbias nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ copies 5 ua into the pmos reference
xmpbias pbias pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ vsg 0.51 v at 5 ua

* upper comparator, level shift
xmshiftin vdd vtune shiftin vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 0.33 v shift keeps the pair below saturated at vdd - 0.25 v
xmsinkin shiftin nbias vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2.5 ua, half the tail
xmshiftref vdd th_high shiftref vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches the input follower
xmsinkref shiftref nbias vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches the input sink

* upper comparator, nmos pair
xmtailh tailh nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 5 ua tail
xmrefh mirh shiftref tailh vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 4 um2 keeps the vth offset near 2 mv rms
xminh outh shiftin tailh vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches the reference device
xmloadh mirh mirh vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long load for gain and matching
xmouth outh mirh vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ outh falls above the threshold
xmgainh decide_high outh vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 5 ua at the loads' density, so no systematic offset
xmsinkh decide_high nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 5 ua, equal to the tail

* lower comparator, pmos pair
xmtaill taill pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 5 ua tail
xminl mirl vtune taill vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ pmos pair, since an nmos cannot sense 0.25 v
xmrefl outl th_low taill vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ matches the input device
xmloadl mirl mirl vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long load for gain and matching
xmoutl outl mirl vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ outl falls below the threshold
xmgainl decide_low outl vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 5 ua at the loads' density, so no systematic offset
xmsourcel decide_low pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 5 ua, equal to the tail

* output inverters
xmn1h decide_high_b decide_high vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, loads the second stage lightly
xmp1h decide_high_b decide_high vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the nmos for a mid-rail threshold
xmn2h tune_high decide_high_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives an inv_1 and wire
xmp2h tune_high decide_high_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the nmos
xmn1l decide_low_b decide_low vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, loads the second stage lightly
xmp1l decide_low_b decide_low vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the nmos for a mid-rail threshold
xmn2l tune_low decide_low_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives an inv_1 and wire
xmp2l tune_low decide_low_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the nmos

.ends tune_monitor
