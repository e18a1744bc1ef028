# Divider: start-up took a third of the bench's CPU time

The first divider bench took 9.4 CPU minutes at tt and 10.2 at ff, with 50 steps an input cycle over 6.3 fb periods in each of the four cases. Two of those periods were start-up, because after power-up the first fb interval could run from a program count that wrapped from 0 to 7 or from a swallow count loaded on top of a leftover count, and either gave N + 1 (scratch runs at tt, schematic, and a logic model of the counters over every starting state). The present counters withhold the load while mc is high, clear the swallow count while mc is low and take fb from the program counter's high bit, which only a load can set. In the logic model every fb interval is then N from the first fb edge for any starting state, and the fourth edge comes within 4.19 fb periods, so the bench runs for 4.3 periods once counting starts. The bench now takes 6.5 CPU minutes at tt, 6.4 at ss and 5.9 at ff with a load average of about 4 on 8 cores (signoff runs, schematic).
