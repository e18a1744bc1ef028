.subckt pfd vdd vss ref fb up up_b dn dn_b
.ends pfd
