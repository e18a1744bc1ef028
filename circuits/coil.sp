.subckt coil tank_p tank_n center
.ends coil
