.subckt cml_to_cmos vcc vdd vss in_p in_n out
.ends cml_to_cmos
