# Detector: reset pulse too long

The first detector had a NAND and three inverters in its reset path and gave pulses of 213 ps at ff and 414 ps at ss on 50 fF loads (detector alone, schematic), against 150 ps at ff and at most 300 ps at ss. Removing two inverters and widening the reset path brought it to 148 ps at ff and 283 ps at ss. The pass-gate AND that later replaced the NAND stack lengthened it again, and the sizes were retrimmed. In the pump bench the shorter switch-control pulse is now 153 to 155 ps at ff, 202 to 212 ps at tt and 282 to 296 ps at ss over the mismatch samples. The delay scales by about 1.95 from ff to ss, so 150 ps at ff leaves almost no room under 300 ps at ss, and any load added to the loop through register, reset and register shows at ss first.
