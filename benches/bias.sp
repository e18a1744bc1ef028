bias cell start-up, supply ramps and enable edges

* supplies and enable, shaped per case by the control block
vvcc vcc 0 pwl(0 0 100n {vcc})
vvdd vdd 0 pwl(0 0 100n {vdd})
venable enable_source 0 pwl(0 0 100n {vdd})
xrenable enable_source enable 0 rppd w=1u l=3.5u
vlevelcc level_vcc 0 {vcc}
vleveldd level_vdd 0 {vdd}

xdut vcc vdd 0 enable bias_ok iref_vco iref_cml iref_output iref_pump bias

* wire loads, about 0.5 mm to each receiving block
xwire_vco iref_vco 0 cparasitic c=100f
xwire_cml iref_cml 0 cparasitic c=300f
xwire_output iref_output 0 cparasitic c=100f
xwire_pump iref_pump 0 cparasitic c=100f
xwire_ok bias_ok 0 cparasitic c=50f
xwire_enable enable 0 cparasitic c=50f

* receivers, an npn with 2 kohm for each hbt block and the pump's nmos diode
vsense_vco iref_vco load_vco 0
xqvco load_vco load_vco emitter_vco 0 npn13G2 Nx=1
xrvco emitter_vco 0 0 rppd w=1u l=7.5u
vsense_output iref_output load_output 0
xqoutput load_output load_output emitter_output 0 npn13G2 Nx=1
xroutput emitter_output 0 0 rppd w=1u l=7.5u
vsense_cml iref_cml load_cml 0
xqprescaler load_cml load_cml emitter_prescaler 0 npn13G2 Nx=1
xrprescaler emitter_prescaler 0 0 rppd w=1u l=7.5u
xqdivider1 load_cml load_cml emitter_divider1 0 npn13G2 Nx=1
xrdivider1 emitter_divider1 0 0 rppd w=1u l=7.5u
xqdivider2 load_cml load_cml emitter_divider2 0 npn13G2 Nx=1
xrdivider2 emitter_divider2 0 0 rppd w=1u l=7.5u
vsense_pump iref_pump load_pump 0
xmpump load_pump load_pump 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

.control
set num_threads=1
option method=trap
op
let supply_cc = v(level_vcc)
let supply_dd = v(level_vdd)
set supply_cc = "$&supply_cc"
set supply_dd = "$&supply_dd"
set worst = 0
set failed = 0

foreach case 1 2 3 4 5 6 7
  * supply ramps with enable following vdd, enable edges on settled supplies, then a late supply
  * with enable already high
  * steps above 50 ns in the slow ramp or 2 ns elsewhere can stop the run at the core's regenerative start
  if $case = 1
    set name = "a, 100 ns ramps"
    alter @vvcc[pwl] = [ 0 0 100n $supply_cc ]
    alter @vvdd[pwl] = [ 0 0 100n $supply_dd ]
    alter @venable[pwl] = [ 0 0 100n $supply_dd ]
    tran 2n 5.1u 0 2n
  end
  if $case = 2
    set name = "b, 100 us ramps"
    alter @vvcc[pwl] = [ 0 0 100u $supply_cc ]
    alter @vvdd[pwl] = [ 0 0 100u $supply_dd ]
    alter @venable[pwl] = [ 0 0 100u $supply_dd ]
    tran 100n 105u 0 50n
  end
  if $case = 3
    set name = "c, vdd then vcc then enable"
    alter @vvdd[pwl] = [ 0 0 100n $supply_dd ]
    alter @vvcc[pwl] = [ 0 0 1u 0 1.1u $supply_cc ]
    alter @venable[pwl] = [ 0 0 3u 0 3.001u $supply_dd ]
    tran 2n 8u 0 2n
  end
  if $case = 4
    set name = "c, vcc then vdd then enable"
    alter @vvcc[pwl] = [ 0 0 100n $supply_cc ]
    alter @vvdd[pwl] = [ 0 0 1u 0 1.1u $supply_dd ]
    alter @venable[pwl] = [ 0 0 3u 0 3.001u $supply_dd ]
    tran 2n 8u 0 2n
  end
  if $case = 5
    set name = "d, vdd and enable, then vcc in 100 ns"
    alter @vvdd[pwl] = [ 0 0 100n $supply_dd ]
    alter @venable[pwl] = [ 0 0 100n $supply_dd ]
    alter @vvcc[pwl] = [ 0 0 1u 0 1.1u $supply_cc ]
    tran 2n 8u 0 2n
  end
  if $case = 6
    set name = "d, vdd and enable, then vcc in 100 us"
    alter @vvdd[pwl] = [ 0 0 100n $supply_dd ]
    alter @venable[pwl] = [ 0 0 100n $supply_dd ]
    alter @vvcc[pwl] = [ 0 0 1u 0 101u $supply_cc ]
    tran 2n 106u 0 2n
  end
  if $case = 7
    set name = "e, vcc, then vdd and enable"
    alter @vvcc[pwl] = [ 0 0 100n $supply_cc ]
    alter @vvdd[pwl] = [ 0 0 1u 0 1.1u $supply_dd ]
    alter @venable[pwl] = [ 0 0 1u 0 1.1u $supply_dd ]
    tran 2n 8u 0 2n
  end
  write bias_case{$case}.raw

  * reference moment, the later supply within 1% or the enable edge
  let last = length(time) - 1
  let cc_up = v(vcc) ge 0.99 * $supply_cc
  let dd_up = v(vdd) ge 0.99 * $supply_dd
  let t_cc = vecmin(time + (1 - cc_up) * 1)
  let t_dd = vecmin(time + (1 - dd_up) * 1)
  let t_start = max(t_cc, t_dd)
  if $case = 3
    set edge = 1
  else
    set edge = 0
  end
  if $case = 4
    set edge = 1
  end
  if $edge = 1
    let en_up = v(enable) ge 0.5 * $supply_dd
    let t_start = vecmin(time + (1 - en_up) * 1)

    * outputs off and bias_ok low just before the edge
    let quiet = (time gt t_start - 500n) * (time lt t_start - 10n)
    let off_ok = vecmax(quiet * v(bias_ok))
    foreach output vco output pump cml
      let off_current = vecmax(quiet * abs(i(vsense_$output)))
      echo "case $name: iref_$output $&off_current A while enable is low"
      if off_current > 1u
        echo "case $name fails: iref_$output is not off while enable is low"
        set failed = 1
      end
    end
    if off_ok > 0.5 * $supply_dd
      echo "case $name fails: bias_ok is high while enable is low"
      set failed = 1
    end
  end

  * last moment each output is more than 5% from its final value
  let t_settle = 0
  let coarse = 0 * time
  foreach output vco cml output pump
    let current = i(vsense_$output)
    let final = current[last]
    if final < 10u
      echo "case $name fails: iref_$output ends at $&final A"
      set failed = 1
      let final = 1
    end
    let error = abs(current / final - 1)
    let t_settle = max(t_settle, vecmax((error gt 0.05) * time))
    let coarse = coarse + (error gt 0.1)
  end

  * last rising edge of bias_ok, which must never be high while a current is 10% off
  let ok_high = v(bias_ok) gt 0.5 * $supply_dd
  let t_ok = vecmax((1 - ok_high) * time)
  if ok_high[last] < 0.5
    echo "case $name fails: bias_ok never rises"
    set failed = 1
  end
  let early = vecmax(ok_high * (coarse gt 0))
  if early > 0
    echo "case $name fails: bias_ok rises while a current is more than 10% from its final value"
    set failed = 1
  end
  let startup = max(max(t_settle, t_ok) - t_start, 0) * 1e6
  echo "case $name: start-up $&startup us, bias_ok at $&t_ok s, currents within 5% from $&t_settle s"
  if startup > $worst
    set worst = "$&startup"
  end

  if $case = 1
    let vco_ua = i(vsense_vco)[last] * 1e6
    let cml_ua = i(vsense_cml)[last] * 1e6
    let output_ua = i(vsense_output)[last] * 1e6
    let pump_ua = i(vsense_pump)[last] * 1e6
    let power_mw = (-i(vvcc)[last] * v(vcc)[last] - i(vvdd)[last] * v(vdd)[last]) * 1e3
    set vco_ua = "$&vco_ua"
    set cml_ua = "$&cml_ua"
    set output_ua = "$&output_ua"
    set pump_ua = "$&pump_ua"
    set power_mw = "$&power_mw"
  end
  destroy
end

echo "iref_vco_ua = $vco_ua"
echo "iref_cml_ua = $cml_ua"
echo "iref_output_ua = $output_ua"
echo "iref_pump_ua = $pump_ua"
echo "bias_power_mw = $power_mw"
if $failed = 1
  echo "startup_us = 999"
else
  echo "startup_us = $worst"
end
.endc

.end
