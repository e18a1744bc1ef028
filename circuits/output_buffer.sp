.subckt output_buffer vcc vdd vss iref_output in_p in_n out
.ends output_buffer
