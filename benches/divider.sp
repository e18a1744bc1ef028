pulse-swallow divider, n = 31 and 32 at 4.03 and 5.0 ghz
.param fin=5e9 s2_code=1 s1_code=0 s0_code=0
.param counting_time={0.6n + 5/fin}
.param swing=0.25
.csparam supply={vdd}
.csparam supply_cc={vcc}

* supplies, split so that the divider's own power can be read
vcc_bias vcc_bias 0 {vcc}
vcc_divider vcc_divider 0 {vcc}
vdd_bias vdd_bias 0 {vdd}
vdd_divider vdd_divider 0 {vdd}
* the counters and the detector power up after the operating point, because their tspc registers
* have no dc state
vdd_counters vdd_counters 0 pwl(0 0 0.1n 0 0.6n {vdd})
vdd_load vdd_load 0 pwl(0 0 0.1n 0 0.6n {vdd})

* bias cell, enabled, with every reference it feeds
xrenable vdd_bias enable 0 rppd w=1u l=3.5u
xbias vcc_bias vdd_bias 0 enable bias_ok iref_vco iref_cml iref_output iref_pump bias
xwire_ok bias_ok 0 cparasitic c=50f
xqvco iref_vco iref_vco emitter_vco 0 npn13G2 Nx=1
xrvco emitter_vco 0 0 rppd w=1u l=7.5u
xqoutput iref_output iref_output emitter_output 0 npn13G2 Nx=1
xroutput emitter_output 0 0 rppd w=1u l=7.5u
xmpump iref_pump iref_pump 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* the two divide_by_two stages' reference devices share iref_cml with the prescaler
xqhalf iref_cml iref_cml emitter_half 0 npn13G2 Nx=1
xrhalf emitter_half 0 0 rppd w=1u l=7.5u
xqquarter iref_cml iref_cml emitter_quarter 0 npn13G2 Nx=1
xrquarter emitter_quarter 0 0 rppd w=1u l=7.5u

* oscillator div buffer, a sine at the smallest cml swing behind the buffer's 300 ohm collector loads
* the sine starts at a peak, so the operating point sees the prescaler's clock decided
vsource_p source_p 0 sin({vcc-swing/2} {swing/2} {fin} 0 0 90)
vsource_n source_n 0 sin({vcc-swing/2} {swing/2} {fin} 0 0 270)
xrsource_p source_p div_p 0 rppd w=2u l=2.16u
xrsource_n source_n div_n 0 rppd w=2u l=2.16u

* program and swallow codes from the controller's registers, p = 7
vp2 p2 0 {vdd}
vp1 p1 0 {vdd}
vp0 p0 0 {vdd}
vs2 s2 0 {s2_code*vdd}
vs1 s1 0 {s1_code*vdd}
vs0 s0 0 {s0_code*vdd}

xprescaler vcc_divider 0 iref_cml div_p div_n mc_p mc_n pre_p pre_n prescaler
xtocmos vcc_divider vdd_divider 0 pre_p pre_n pre_clk cml_to_cmos
xcounters vdd_counters 0 pre_clk p2 p1 p0 s2 s1 s0 mc fb counters
xtocml vcc_divider vdd_divider 0 mc mc_p mc_n cmos_to_cml

* detector, with ref held low
xdetector vdd_load 0 0 fb up up_b dn dn_b pfd

* bench fb edge counter, outside the divider: it ends the run 1 ns after the third fb rising edge past
* the start-up, which is enough for the last modulus timing, and saves the wait for the worst power-up state
venable_count count_enable 0 pwl(0 0 {counting_time} 0 {counting_time + 10p} {vdd})
vzero zero_level 0 0
vone one_level 0 {vdd}
abridge [fb count_enable zero_level one_level] [fb_digital enable_digital zero one] count_adc
.model count_adc adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1p fall_delay=1p)
* fb may still be high from its power-up pulse when the count is enabled, so the count is armed by
* the first fb rising edge after that, never by the enable edge itself
acount_arm enable_digital fb_digital zero zero armed armed_b count_arm
.model count_arm d_dff(clk_delay=1p set_delay=1p reset_delay=1p)
acount_gate [fb_digital armed] counted count_and
.model count_and d_and(rise_delay=1p fall_delay=1p)
acount_low one counted zero zero count_low count_low_b count_flop
acount_high one count_low_b zero zero count_high count_high_b count_flop
.model count_flop d_tff(clk_delay=1p set_delay=1p reset_delay=1p)
acount_done [count_low count_high] count_done count_stop
.model count_stop d_and(rise_delay=1n fall_delay=1p)
adone [count_done] [done] done_dac
.model done_dac dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)

* wire loads, as in the top level
xw_div_p div_p 0 cparasitic c=15f
xw_div_n div_n 0 cparasitic c=15f
xw_mc_p mc_p 0 cparasitic c=10f
xw_mc_n mc_n 0 cparasitic c=10f
xw_pre_p pre_p 0 cparasitic c=8f
xw_pre_n pre_n 0 cparasitic c=8f
xw_pre_clk pre_clk 0 cparasitic c=10f
xw_mc mc 0 cparasitic c=10f
xw_fb fb 0 cparasitic c=20f
xw_iref_vco iref_vco 0 cparasitic c=30f
xw_iref_cml iref_cml 0 cparasitic c=45f
xw_iref_output iref_output 0 cparasitic c=30f
xw_iref_pump iref_pump 0 cparasitic c=30f

* the constant-gm core has a second, zero-current solution that newton can wander towards from an
* all-zero start, so its base is seeded; the operating point converged with this at every corner and crossing
.nodeset v(xbias.base)=0.7

.options method=trap klu

.control
set num_threads=1
let half = supply/2
let count_error = 0
let mc_margin_ps = 1e6
let mc_edges = 0
let divider_power_mw = 0
let counters_power_mw = 0

* cases: input frequency, then s = 3 (n = 31) or s = 4 (n = 32)
foreach case 1 2 3 4
  if $case = 1
    let frequency = 5e9
    let n = 31
  end
  if $case = 2
    let frequency = 5e9
    let n = 32
  end
  if $case = 3
    let frequency = 4.03e9
    let n = 31
  end
  if $case = 4
    let frequency = 4.03e9
    let n = 32
  end
  let s_code = n - 28
  let code2 = floor(s_code/4)
  let code1 = floor((s_code - 4*code2)/2)
  let code0 = s_code - 4*code2 - 2*code1
  alterparam fin = $&frequency
  alterparam s2_code = $&code2
  alterparam s1_code = $&code1
  alterparam s0_code = $&code0
  reset

  * 50 steps an input cycle, until the counter's stop or the third fb edge after power-up at the latest (3.19 periods)
  let period = n/frequency
  let step = 1/(50*frequency)
  let counting = 0.6n + 5/frequency
  let stop = counting + 3.4*period
  stop when v(done) > 0.5
  tran $&step $&stop 0 $&step
  write divider_case{$case}.raw
  delete all

  * count: input cycles between successive fb rising edges, against n
  * a missing edge counts as 1000 cycles, so a divider that stops prints a failing count
  let ticks = vector(3)
  let found = 1
  foreach edge 1 2 3
    let fb_edge = -1
    meas tran fb_edge when v(fb)=half rise=$edge td=$&counting
    if fb_edge < 0
      let found = 0
    end
    let ticks[$edge - 1] = fb_edge
  end
  if found = 0
    let count_error = 1000
  else
    foreach interval 1 2
      let cycles = nint((ticks[$interval] - ticks[$interval - 1])*frequency)
      let error = abs(cycles - n)
      if error > count_error
        let count_error = error
      end
    end
  end
  echo "case $case: n = $&n, fb edges at $&ticks"

  * modulus timing, at 5 ghz only
  * margin = deciding clock edge - arrival of mc at the modulus gate, for two edges of mc each way.
  * arrival: the crossing of mc_p and mc_n after the counters' mc edge.
  * launch: the output rising edge (pre_p over pre_n) within four input cycles before the counters' mc edge.
  * deciding edge: the falling crossing of div_p and div_n just before the next output rising edge,
  * where ff3's master closes on q2 and mc. an mc edge with no launch edge before it scores -1000 ps.
  let window_start = ticks[0]
  if (frequency > 4.5e9) & (found > 0)
    let pre = v(pre_p) - v(pre_n)
    let modulus = v(mc_p) - v(mc_n)
    let input = v(div_p) - v(div_n)
    let lookback = 4/frequency
    let half_cycle = 0.5/frequency
    let one_cycle = 1/frequency
    foreach direction rise fall
      foreach edge 1 2
        let mc_edge = -1
        let launch = -1
        let arrival = -1
        let decide_output = -1
        let decide = -1
        meas tran mc_edge when v(mc)=half $direction=$edge td=$&window_start
        let launch_from = mc_edge - lookback
        meas tran launch when pre=0 rise=1 td=$&launch_from
        meas tran arrival when modulus=0 $direction=1 td=$&mc_edge
        let decide_from = launch + half_cycle
        meas tran decide_output when pre=0 rise=1 td=$&decide_from
        let clock_from = decide_output - one_cycle
        meas tran decide when input=0 fall=1 td=$&clock_from
        let margin = 1e12*(decide - arrival)
        if (launch > mc_edge) | (mc_edge < 0) | (launch < 0) | (arrival < 0) | (decide_output < 0) | (decide < 0)
          let margin = -1000
        end
        if margin < mc_margin_ps
          let mc_margin_ps = margin
        end
        let mc_edges = mc_edges + 1
        echo "case $case: mc $direction at $&mc_edge, margin $&margin ps"
      end
    end
  end

  * power over the two whole periods
  if found > 0
    let window_end = ticks[2]
    meas tran current_cc avg i(vcc_divider) from=$&window_start to=$&window_end
    meas tran current_dd avg i(vdd_divider) from=$&window_start to=$&window_end
    meas tran current_counters avg i(vdd_counters) from=$&window_start to=$&window_end
    let power = -1e3*(current_cc*supply_cc + current_dd*supply)
    if power > divider_power_mw
      let divider_power_mw = power
    end
    let power = -1e3*current_counters*supply
    if power > counters_power_mw
      let counters_power_mw = power
    end
  end
end

* eight mc edges must have been timed, or the margin fails
if mc_edges < 8
  let mc_margin_ps = -1000
end
echo "count_error = $&count_error"
echo "mc_margin_ps = $&mc_margin_ps"
echo "divider_power_mw = $&divider_power_mw"
echo "counters_power_mw = $&counters_power_mw"
.endc
.end
