tune_monitor thresholds, slow sweep of vtune
.param low_ideal=0.25
.param high_ideal={vdd-0.25}
.csparam supply={vdd}
.csparam low_ideal={low_ideal}
.csparam high_ideal={high_ideal}

* supplies
vmon vdd_monitor 0 {vdd}
vload vdd_load 0 {vdd}

* vtune from the loop filter
vsweep sweep 0 pwl(0 0 1u 0 101u {vdd} 102u {vdd} 202u 0 203u 0)
xrsource sweep vtune 0 rppd w=1u l=7.5u $ 2 kohm, the filter's r3
xcvtune vtune 0 cap_cmim w=26u l=26u $ 1 pf, the varactors' control node

xdut vdd_monitor 0 vtune tune_low tune_high tune_monitor

* controller inputs and wire
xwirelow tune_low 0 cparasitic c=20f
xwirehigh tune_high 0 cparasitic c=20f
xloadlow load_low tune_low vdd_load 0 sg13g2_inv_1
xloadhigh load_high tune_high vdd_load 0 sg13g2_inv_1

.options method=trap
.control
set num_threads=1
tran 20n 203u 0 20n

* terminals of every lv device, for the ratings
set wr_vecnames
set wr_singlescale
wrdata stress.txt v(vdd_monitor) v(vtune) v(tune_low) v(tune_high)
+ v(xdut.th_high) v(xdut.th_low) v(xdut.nbias) v(xdut.pbias) v(xdut.shiftin) v(xdut.shiftref)
+ v(xdut.tailh) v(xdut.mirh) v(xdut.outh) v(xdut.decide_high) v(xdut.decide_high_b)
+ v(xdut.taill) v(xdut.mirl) v(xdut.outl) v(xdut.decide_low) v(xdut.decide_low_b)

let half = supply/2
let tdown = 101.5u

* a threshold never crossed stays at 1 kv and fails the row
let low_rising_v = 1000
let high_rising_v = 1000
let high_falling_v = 1000
let low_falling_v = 1000
meas tran low_rising_v find v(vtune) when v(tune_low)=half fall=1
meas tran high_rising_v find v(vtune) when v(tune_high)=half rise=1
meas tran high_falling_v find v(vtune) when v(tune_high)=half fall=1 td=tdown
meas tran low_falling_v find v(vtune) when v(tune_low)=half rise=1 td=tdown
meas tran monitor_current_a avg i(vmon) from=1u to=101u

let low_rising_mv = 1000*low_rising_v
let low_falling_mv = 1000*low_falling_v
let high_rising_mv = 1000*high_rising_v
let high_falling_mv = 1000*high_falling_v
let errors = abs(vector(4))
let errors[0] = abs(low_rising_v - low_ideal)
let errors[1] = abs(low_falling_v - low_ideal)
let errors[2] = abs(high_rising_v - high_ideal)
let errors[3] = abs(high_falling_v - high_ideal)
let threshold_error_mv = 1000*vecmax(errors)
let monitor_power_uw = -1e6*monitor_current_a*supply
echo "threshold_low_rising_mv = $&low_rising_mv"
echo "threshold_low_falling_mv = $&low_falling_mv"
echo "threshold_high_rising_mv = $&high_rising_mv"
echo "threshold_high_falling_mv = $&high_falling_mv"
echo "threshold_error_mv = $&threshold_error_mv"
echo "monitor_power_uw = $&monitor_power_uw"
.endc
.end
