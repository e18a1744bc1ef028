# Oscillator: band span short of the corner shift

The first bank covered 3.70 to 4.27 GHz at tt, which looked wide enough, but at ff the slowest band started at 3.88 GHz, above the 3.85 GHz of the coverage row. Running ff with typical capacitors put the frequency back within 10 MHz of tt, so the whole shift of +4.9% at ff and −4.2% at ss comes from cap_cmim and the wire loads, which form nearly all of the tank's capacitance. The bank needs about 570 MHz at tt, so the step (now 94 fF a side for the least significant bit, about 61 MHz at 4 GHz) and the varactor range (about 220 MHz/V at 4 GHz) were raised and the fixed capacitor set to centre the span. Scratch runs with an ideal reference then left about 22 MHz at ff below 3.85 GHz and 29 MHz at ss above 4.03 GHz. Because step and gain both scale with the cube of frequency, the band step reaches 75 MHz in the fastest bands at ff, and the gain over all bands spans nearly two to one.
