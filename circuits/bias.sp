.subckt bias vcc vdd vss enable bias_ok iref_vco iref_cml iref_output iref_pump
.ends bias
