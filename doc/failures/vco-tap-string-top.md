# Oscillator: varactor taps one string segment low

The first supply-independent tap string put a 2.4 kΩ segment between the cascode's drain and the top tap, so the three taps sat at 0.80, 0.57 and 0.34 V instead of 1.08, 0.84 and 0.60 V (operating point of the vco bench's fixture, schematic, tt). The varactors' steep region then lay below the tuning window, and band 0 tuned only 162 MHz/V at 4.9 GHz and band 15 89 MHz/V (scratch runs at the window's ends, tt), which looked like varactors too small by half. Cause: the string's top node was not itself a tap. Fix: the cascode drives tap0 directly, and the three segments below it (2.53, 2.53 and 6.32 kΩ) carry the copied 95 µA, which sets tap0 at 1.079 V at tt.
