.subckt loop_filter vctrl vtune vss
.ends loop_filter
