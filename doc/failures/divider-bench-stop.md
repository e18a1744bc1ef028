# Divider: the bench waited for the worst power-up state

The divider bench counted three fb intervals in each case and ran each case for 4.3 fb periods after start-up, because the counters' power-up state puts the first fb edge anywhere within 1.19 periods. At tt it took 252 CPU seconds (signoff run, schematic), most of it past the last edge it needed. It now counts two intervals in each case, times two modulus edges each way at 5.0 GHz, and ends each transient 1 ns after the third fb rising edge past start-up, using a small XSPICE edge counter on fb in the bench, outside the divider. A worst-case stop of 3.4 periods stays as the limit, and a missing fb edge prints a count error of 1000 cycles rather than stopping the run. The same run at tt then took 105 CPU seconds, with the same count and a modulus margin of 401 ps against 394 ps.
