.subckt coil tank_p tank_n center
* ideal l, r and c: the kit has no inductor model

* 1.2 nh differential, centre-tapped to vcc
l1 tank_p mid_p 0.6n $ half of 1.2 nh
r1 mid_p center 1.482 $ q of 10 at 4 ghz for the whole model
l2 tank_n mid_n 0.6n $ half of 1.2 nh
r2 mid_n center 1.482 $ q of 10 at 4 ghz for the whole model

* winding capacitance, self-resonance near 20 ghz
c1 tank_p center 25f $ each side to the centre tap, an ac ground
c2 tank_n center 25f $ each side to the centre tap, an ac ground
c3 tank_p tank_n 10f $ between the two ends
.ends coil
