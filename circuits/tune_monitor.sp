.subckt tune_monitor vdd vss vtune tune_low tune_high
.ends tune_monitor
