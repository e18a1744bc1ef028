* output path, two divide_by_two stages and output_buffer from 4 ghz, as benches.output runs it

* schedule of the case in hand, set again before each case
.param enable_first=0
.param enable_drop=0.2n
.param enable_time=2n
.param input_start=-1n
.param clk_en_first=1
.param clk_en_rise=2n
.param clk_en_fall=1
.param trim_share=0.5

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
* bias lines as the top level routes them; without their capacitance the bias cell's core fails
* to converge at the dividers' first edges after a stopped input
xw_iref_vco iref_vco 0 cparasitic c=30f
xw_iref_cml iref_cml 0 cparasitic c=45f
xw_iref_output iref_output 0 cparasitic c=30f
xw_iref_pump iref_pump 0 cparasitic c=30f

* oscillator clock buffer, 0.3 v differential behind its 310 ohm load resistors. Until
* input_start it holds one state, as a stopped oscillator leaves the dividers, and then its
* swing grows to the full sine over 1 ns. A sine source delayed to the start stopped every gate
* case at ss with too small a step 80 ps after it.
bclockp clock_source_p 0 v = vcc - 0.15*(uramp(time - input_start) - uramp(time - input_start - 1n))/1n
+ *(1 - cos(2*pi*4e9*(time - input_start)))
bclockn clock_source_n 0 v = vcc - 0.3 + 0.15*(uramp(time - input_start) - uramp(time - input_start - 1n))/1n
+ *(1 - cos(2*pi*4e9*(time - input_start)))
xrclockp clock_source_p clock_p 0 rppd w=2u l=2.16u
xrclockn clock_source_n clock_n 0 rppd w=2u l=2.16u
* about 150 um from the oscillator to the first stage
xwclockp clock_p 0 cparasitic c=20f
xwclockn clock_n 0 cparasitic c=20f

* controller outputs, vco_enable and clk_en, through kit buffers and 200 um of wire
venable_source enable_source 0 pwl(0 {enable_first*vdd} {enable_drop} {enable_first*vdd} {enable_drop+50p} 0
+ {enable_time} 0 {enable_time+50p} {vdd})
xenable enable enable_source vdd 0 sg13g2_buf_1
xwenable enable 0 cparasitic c=30f
vclk_en_source clk_en_source 0 pwl(0 {clk_en_first*vdd} {clk_en_rise} {clk_en_first*vdd} {clk_en_rise+50p} {vdd}
+ {clk_en_fall} {vdd} {clk_en_fall+50p} 0)
xclk_en clk_en clk_en_source vdd 0 sg13g2_buf_1
xwclk_en clk_en 0 cparasitic c=30f

* output path
xfirst vcc_first 0 iref_first clock_p clock_n half_p half_n divide_by_two
xwhalfp half_p 0 cparasitic c=10f
xwhalfn half_n 0 cparasitic c=10f
xsecond vcc_second 0 iref_second half_p half_n quarter_p quarter_n divide_by_two
xwquarterp quarter_p 0 cparasitic c=10f
xwquartern quarter_n 0 cparasitic c=10f
xoutput vcc_output vdd_output 0 iref_buffer quarter_p quarter_n enable clk_en clock_out output_buffer

* load, one buffer and 50 ff of wire
xwout clock_out 0 cparasitic c=50f
xspine spine clock_out vdd 0 sg13g2_buf_8

* the integrator's two nodes at 0 v and at vdd in the gate cases, where power-up can leave them,
* and at the preset's own level in the duty case
.ic v(xoutput.trim)={trim_share*vdd} v(xoutput.trim_zero)={trim_share*vdd}
