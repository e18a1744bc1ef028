.subckt divide_by_two vcc vss iref_cml in_p in_n out_p out_n
.ends divide_by_two
