# Counters: static registers still above 1.32 V

A static version of the counters was tried in place of the TSPC registers, with the same next-state functions: six master-slave registers of pass gates with clocked feedback, one complex gate a register for the next state and the load, a NAND4 terminal decode, and a keeper on every stack node whose lower device can switch while the upper one is off (188 lv devices against 110). Scratch runs of the divider bench with a 5.0 GHz input and N = 32 (schematic) gave 1.38 V at ff, set by lightly loaded gate outputs overshooting vdd by 90 to 110 mV, master nodes kicked 0.1 V below vss by the clock edges, and the NAND4 output. With 2.2 to 3.8 fF of cap_cmim on every internal node the same run gave 1.315 V, but at ss the counters stopped counting with an 800 ps clock. A 600 Ω resistor and 1 pF in the counters' supply, which drops about 75 mV at a 1.25 GHz clock, gave 1.307 V at 5.0 GHz and ff, but 1.347 V at 4.03 GHz, where the switching current and so the drop are smaller, and it cut the modulus margin at ss from 235 ps to 75 ps. The counters alone also cost 1.7 times the CPU time of the TSPC counters. None of these versions was kept, so the counters' overshoot stands as described in the note on transient overshoot, about 1.6 V between two terminals at tt and ff and 1.5 V at ss.
