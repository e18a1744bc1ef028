# Noise: a CMOS chain held at its threshold as a whole

The first cut of the noise bench held the input of each CMOS block (cml_to_cmos, the counters' fb output, the detector's input buffers) at the level where the block's output crossed vdd / 2 in a DC sweep, and ran .noise there. In the development run at tt the counters' fb then sat at 1.19 V in the operating point although the 1 mV sweep had placed it at 0.6 V: three inverting stages in series have a gain near 1000, which no sweep step resolves, and their output noise would be that gain times the first stage's noise, which never happens in operation because the stages switch one after the other. Fix: each block is held at the input of its last inverter, found by a 0.2 mV sweep, and the block's other inverting stages are counted as equal contributions (three for the counters and the output buffer, two for each detector input and for the converter's two inverters, whose amplifier is taken at balance on its own).
