.subckt charge_pump vdd vss iref_pump up up_b dn dn_b icp1 icp0 hold vctrl
.ends charge_pump
