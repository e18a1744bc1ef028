# Divider: start-up took a third of the bench's CPU time

The first divider bench took 9.4 CPU minutes at tt and 10.2 at ff, with 50 steps an input cycle over 6.3 fb periods in each of the four cases. Two of those periods were start-up, because after power-up the first fb interval could run from a program count that wrapped from 0 to 7 or from a swallow count loaded on top of a leftover count, and either gave N + 1 (scratch runs at tt, schematic, and a logic model of the counters over every starting state). The swallow count is now gated off at the terminal count, mc is held low in every terminal count cycle, and fb comes from a register that is set only by a load from a count of 1 with mc low. In the logic model every fb interval is then N from the first fb edge for any starting state, and the fourth edge comes within 4.42 fb periods, so the bench now runs for 4.4 periods once counting starts. The added registers and the real detector as the load took back most of the saving: the bench takes 9.5 CPU minutes at tt, 9.2 at ss and 10.6 at ff while the machine's load average is 5 to 8 on 8 cores, so it still sits at the limit of about 10 minutes.
