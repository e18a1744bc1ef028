* The cells of bench gain
* amp, extracted by Magic
.subckt amp in out vdd vss
.ends amp
* bias
.subckt bias vdd vss
.ends bias
