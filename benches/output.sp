output path testbench, two divide_by_two stages and output_buffer from 4 GHz

* supplies
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* supply and reference meters for the power figure
vmeter_vcc1 vcc vcc_first 0
vmeter_vcc2 vcc vcc_second 0
vmeter_vcc3 vcc vcc_output 0
vmeter_vdd3 vdd vdd_output 0
vmeter_ref1 iref_cml iref_first 0
vmeter_ref2 iref_cml iref_second 0
vmeter_ref3 iref_output iref_buffer 0

* bias
xbias vcc vdd 0 vdd bias_ok iref_vco iref_cml iref_output iref_pump bias
* reference devices of the blocks that are not simulated here
* the prescaler's share keeps each divider at a third of iref_cml
xqprescaler iref_cml iref_cml eprescaler 0 npn13G2 Nx=1
xrprescaler eprescaler 0 0 rppd w=1u l=7.5u
xqvco iref_vco iref_vco evco 0 npn13G2 Nx=1
xrvco evco 0 0 rppd w=1u l=7.5u
xqpump iref_pump iref_pump epump 0 npn13G2 Nx=1
xrpump epump 0 0 rppd w=1u l=7.5u

* oscillator clock buffer, 0.3 v differential sine behind its 310 ohm load resistors
vclockp clock_source_p 0 sin({vcc-0.15} 0.15 4e9 0 0 0)
vclockn clock_source_n 0 sin({vcc-0.15} 0.15 4e9 0 0 180)
xrclockp clock_source_p clock_p 0 rppd w=2u l=2.16u
xrclockn clock_source_n clock_n 0 rppd w=2u l=2.16u
* about 150 um from the oscillator to the first stage
xwclockp clock_p 0 cparasitic c=20f
xwclockn clock_n 0 cparasitic c=20f

* output path
xfirst vcc_first 0 iref_first clock_p clock_n half_p half_n divide_by_two
xwhalfp half_p 0 cparasitic c=10f
xwhalfn half_n 0 cparasitic c=10f
xsecond vcc_second 0 iref_second half_p half_n quarter_p quarter_n divide_by_two
xwquarterp quarter_p 0 cparasitic c=10f
xwquartern quarter_n 0 cparasitic c=10f
xoutput vcc_output vdd_output 0 iref_buffer quarter_p quarter_n clock_out output_buffer

* load, one buffer and 50 ff of wire
xwout clock_out 0 cparasitic c=50f
xspine spine clock_out vdd 0 sg13g2_buf_8

.options method=trap

.control
set num_threads=1

* the operating point holds the corrector at its dc balance, out at mid-swing with the dividers
* not yet toggling, which starts trim 10 to 25 mv from its settled value. 80 ns settles that
* to within 0.02 points of duty cycle, and the next 11 periods are measured.
* 6.25 ps is 40 steps a cycle of the 4 ghz input and 10 on each output edge. Longer steps
* stop the run with too small a step at a divider edge.
tran 6.25p 91n 80n 6.25p
wrdata output_waveform.txt v(clock_out) v(spine)

* terminals of every lv and npn device, for the ratings
set wr_vecnames
set wr_singlescale
wrdata stress.txt v(vcc_first) v(vcc_second) v(vcc_output) v(vdd_output)
+ v(iref_first) v(iref_second) v(iref_buffer) v(half_p) v(half_n) v(quarter_p) v(quarter_n) v(clock_out)
+ v(xfirst.clock_p) v(xfirst.clock_n) v(xfirst.esourcep) v(xfirst.esourcen) v(xfirst.eref)
+ v(xfirst.master_p) v(xfirst.master_n) v(xfirst.master_track) v(xfirst.master_hold) v(xfirst.master_tail) v(xfirst.emtail)
+ v(xfirst.slave_track) v(xfirst.slave_hold) v(xfirst.slave_tail) v(xfirst.estail)
+ v(xsecond.clock_p) v(xsecond.clock_n) v(xsecond.esourcep) v(xsecond.esourcen) v(xsecond.eref)
+ v(xsecond.master_p) v(xsecond.master_n) v(xsecond.master_track) v(xsecond.master_hold) v(xsecond.master_tail) v(xsecond.emtail)
+ v(xsecond.slave_track) v(xsecond.slave_hold) v(xsecond.slave_tail) v(xsecond.estail)
+ v(xoutput.follow_p) v(xoutput.follow_n) v(xoutput.sink_p) v(xoutput.sink_n) v(xoutput.esourcep) v(xoutput.esourcen) v(xoutput.eref)
+ v(xoutput.stage_p) v(xoutput.stage_n) v(xoutput.pair_tail) v(xoutput.etail)
+ v(xoutput.threshold) v(xoutput.trim) v(xoutput.first) v(xoutput.second) v(xoutput.out_b)
+ v(xoutput.sense_p) v(xoutput.sense_n) v(xoutput.pbias) v(xoutput.ebias) v(xoutput.nbias)
+ v(xoutput.ota_tail) v(xoutput.ota_mirror)

meas tran vcc_first_a avg i(vmeter_vcc1) from=80n to=91n
meas tran vcc_second_a avg i(vmeter_vcc2) from=80n to=91n
meas tran vcc_output_a avg i(vmeter_vcc3) from=80n to=91n
meas tran vdd_output_a avg i(vmeter_vdd3) from=80n to=91n
meas tran ref_first_a avg i(vmeter_ref1) from=80n to=91n
meas tran ref_second_a avg i(vmeter_ref2) from=80n to=91n
meas tran ref_output_a avg i(vmeter_ref3) from=80n to=91n
let vcc_a = vcc_first_a + vcc_second_a + vcc_output_a + ref_first_a + ref_second_a + ref_output_a
let power_mw = 1e3 * (vcc_a * v(vcc)[0] + vdd_output_a * v(vdd)[0])
echo "output_power_mw = $&power_mw"
.endc

.end
