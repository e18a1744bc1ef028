# Counters: fb pulses while their supply rises

The counters' supply rises after the operating point, and a TSPC output stage follows that supply whenever clk is high during the ramp, because its second stage has not yet been precharged. Any register output can therefore come up high, and when the program counter's high bit does, fb rises with the supply, at 0.64 ns in a scratch deck of the counters alone with clk high during the ramp (tt, schematic), as at 0.65 ns in the closed loop. Every fb rising edge after that starts a whole cycle of N, because the high bit can only be set again by a load. A weak PMOS that held the high bit's second stage high until a load lost the race to the output pull-up, since the clock couples into both nodes while the supply is still below a threshold voltage. This is not mended, since keeping fb low through power-up needs a power-on reset or a supply-ramp detector, which the counters do not have.
