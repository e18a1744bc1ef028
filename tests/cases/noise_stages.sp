* two small blocks for the noise bench's stage extraction
.subckt latch vcc vss iref in_p in_n out_p out_n
xqref iref iref eref vss npn13G2 Nx=1 $ reference
xrref eref vss vss rppd w=1u l=7.5u $ 2 kohm
xrmp vcc master_p vss rppd w=1u l=3.6u $ master load
xrmn vcc master_n vss rppd w=1u l=3.6u $ master load
xrsp vcc out_p vss rppd w=1u l=3.6u $ slave load
xrsn vcc out_n vss rppd w=1u l=3.6u $ slave load
xqtp out_n master_p track vss npn13G2
+ Nx=1 $ continued on the next line
xqtn out_p master_n track vss npn13G2 Nx=1 $ track pair
xqtail track iref etail vss npn13G2 Nx=3 $ tail
xrtail etail vss vss rppd w=3u l=7.5u $ tail resistor
.ends latch

.subckt chain vdd vss in out
xn1 mid in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ first inverter
xp1 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ first inverter
xn2 out mid vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ last inverter
xp2 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ last inverter
xnl sense out vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ gate load on out
xpl sense out vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ gate load on out
xnh half mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ half an inverter on mid
.ends chain
