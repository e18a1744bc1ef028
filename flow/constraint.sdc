current_design controller

# clocks
create_clock -name ref_clk -period 8.0 -waveform {0 4.0} [get_ports ref_clk]
set ref_period [get_property [get_clocks ref_clk] period]

# fb is timed at 161 MHz, the fastest fb of the logic bench (fb_161mhz), above the 144 MHz that
# the oscillator's highest frequency (4.47 GHz) gives at N = 31
create_clock -name fb -period 6.2 [get_ports fb]
set fb_period [get_property [get_clocks fb] period]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# the reference is assumed to keep a duty cycle of 45 to 55%, so the half-cycle paths between
# the two edges of ref_clk (the fb sampler) lose another 0.4 ns each way
foreach {launch capture} {-rise_from -fall_to -fall_from -rise_to} {
  set_clock_uncertainty {*}[list $launch ref_clk $capture ref_clk] -setup 0.6
  set_clock_uncertainty {*}[list $launch ref_clk $capture ref_clk] -hold 0.45
}

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set asynchronous [get_ports {reset_n bias_ok tune_low tune_high}]
set bus_inputs [get_ports {write read address[*] write_data[*]}]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 $outputs

# the SoC takes 40% of the period on each side, and launches no earlier than 0.1 ns after
# the edge and needs 0.1 ns of hold on what it captures
set soc_share 0.4
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival ref_clk]
set_input_delay {*}$outside -max [expr {$soc_share * $ref_period}] $bus_inputs
set_input_delay {*}$outside -min 0.1 $bus_inputs
set_output_delay {*}$outside -max [expr {$soc_share * $ref_period}] $outputs
set_output_delay {*}$outside -min -0.1 $outputs

# reset_n, bias_ok, tune_low and tune_high have no clock and each lands on the first stage of a
# synchroniser (reset_n also clears the fb counter, whose release is not synchronised by design),
# so only a bound of half a reference period on their wiring is kept, counted from the ref_clk edge
set_input_delay 0 -clock ref_clk $asynchronous
set_max_delay -ignore_clock_latency [expr {$ref_period / 2}] -from $asynchronous
set_false_path -hold -from $asynchronous

# the Gray count crosses into the falling-edge sample of ref_clk. A bound of half an fb period
# keeps the skew between its bits well below one count, so a sample sees at most one bit in motion
set_max_delay -ignore_clock_latency [expr {$fb_period / 2}] -from [get_clocks fb] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref_clk]
