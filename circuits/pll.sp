* aalis top level
* vdd_div feeds the counters alone. It is tied to vdd on the chip, and benches raise it after the
* operating point, because tspc registers have no dc state.
.subckt pll vcc vdd vdd_div vss enable ref band3 band2 band1 band0 icp1 icp0 hold p2 p1 p0 s2 s1 s0
+ clk_en clk_out bias_ok tune_low tune_high fb vtune

xbias vcc vdd vss enable bias_ok iref_vco iref_cml iref_output iref_pump bias

* oscillator and coil
xvco vcc vss vtune band3 band2 band1 band0 enable iref_vco tank_p tank_n div_p div_n clk_p clk_n vco
xcoil tank_p tank_n vcc coil

* feedback divider
xprescaler vcc vss iref_cml div_p div_n mc_p mc_n pre_p pre_n prescaler
xtocmos vcc vdd vss pre_p pre_n pre_clk cml_to_cmos
xcounters vdd_div vss pre_clk p2 p1 p0 s2 s1 s0 mc fb counters
xtocml vcc vdd vss mc mc_p mc_n cmos_to_cml

* detector, pump and filter
xpfd vdd vss ref fb up up_b dn dn_b pfd
xpump vdd vss iref_pump up up_b dn dn_b icp1 icp0 hold vctrl charge_pump
xfilter vctrl vtune vss loop_filter
xmonitor vdd vss vtune tune_low tune_high tune_monitor

* output path
xhalf vcc vss iref_cml clk_p clk_n half_p half_n divide_by_two
xquarter vcc vss iref_cml half_p half_n quarter_p quarter_n divide_by_two
xoutput vcc vdd vss iref_output quarter_p quarter_n enable clk_en clk_out output_buffer

* wire loads, 0.15 ff/um on the estimated route lengths between blocks
* the prescaler's own wiring, from its pins inward, is in its extraction
xw_tank_p tank_p vss cparasitic c=15f
xw_tank_n tank_n vss cparasitic c=15f
xw_div_p div_p vss cparasitic c=15f
xw_div_n div_n vss cparasitic c=15f
xw_clk_p clk_p vss cparasitic c=15f
xw_clk_n clk_n vss cparasitic c=15f
xw_mc_p mc_p vss cparasitic c=10f
xw_mc_n mc_n vss cparasitic c=10f
xw_pre_p pre_p vss cparasitic c=8f
xw_pre_n pre_n vss cparasitic c=8f
xw_pre_clk pre_clk vss cparasitic c=10f
xw_mc mc vss cparasitic c=10f
xw_fb fb vss cparasitic c=20f
xw_up up vss cparasitic c=8f
xw_up_b up_b vss cparasitic c=8f
xw_dn dn vss cparasitic c=8f
xw_dn_b dn_b vss cparasitic c=8f
xw_vctrl vctrl vss cparasitic c=15f
xw_vtune vtune vss cparasitic c=30f
xw_half_p half_p vss cparasitic c=10f
xw_half_n half_n vss cparasitic c=10f
xw_quarter_p quarter_p vss cparasitic c=10f
xw_quarter_n quarter_n vss cparasitic c=10f
xw_iref_vco iref_vco vss cparasitic c=30f
xw_iref_cml iref_cml vss cparasitic c=45f
xw_iref_output iref_output vss cparasitic c=30f
xw_iref_pump iref_pump vss cparasitic c=30f
.ends pll
