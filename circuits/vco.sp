.subckt vco vcc vss vtune band2 band1 band0 enable iref_vco tank_p tank_n div_p div_n clk_p clk_n
.ends vco
