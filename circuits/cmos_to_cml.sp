.subckt cmos_to_cml vcc vdd vss in out_p out_n
.ends cmos_to_cml
