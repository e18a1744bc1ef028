.subckt counters vdd vss clk p2 p1 p0 s2 s1 s0 mc fb
.ends counters
