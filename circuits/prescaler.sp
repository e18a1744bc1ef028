.subckt prescaler vcc vss iref_cml in_p in_n mc_p mc_n out_p out_n
.ends prescaler
