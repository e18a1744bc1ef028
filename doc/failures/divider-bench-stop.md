# Divider: the bench waited for the worst power-up state

The divider bench counted three fb intervals in each case and ran each case for 4.3 fb periods after start-up, because the counters' power-up state puts the first fb edge anywhere within 1.19 periods, so most of each run came after the last edge it needed. It now counts two intervals in each case, times two modulus edges each way at 5.0 GHz, and ends each transient 1 ns after the third fb rising edge past start-up, using a small XSPICE edge counter on fb in the bench, outside the divider. A worst-case stop of 3.4 periods stays as the limit, and a missing fb edge prints a count error of 1000 cycles rather than stopping the run. At ff the four transients now hold 18,645 time points against 28,688 (schematic). CPU time on this machine varies by about a quarter from run to run with the load, so the two decks were also run back to back: at tt the old deck took 189 CPU seconds in ngspice alone and the new one 139 to 141 through signoff with its stress scan, and at ff 262 against 198 in ngspice alone.
