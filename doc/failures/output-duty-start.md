# output bench: duty case measured while the trim still rang

With the gate and the trimmed clock buffer in place, the duty case started from the integrator's dc balance as before, but that balance now lay 60 mV of trim from the running one at ss (0.651 against 0.591 V). The trim rang with a period near 45 ns, and the duty cycle went from 39.8 % at 16 ns through 52.2 % at 48 ns to 50.7 % after 100 ns (output bench deck run for 120 ns, ss, nominal, schematic), so the 43 to 54 ns window read 52.2 % against a settled 50.7 %.

Fix: the duty case now starts as the chip does, with enable low and the input running, and enable rises at 2 ns. The preset holds both integrator nodes at the first inverter's trip point, and a pass gate joins sense_p and sense_n while enable is low, so the integrator starts near its running balance without a kick from the sense levels. The window then read 50.68 % at ss (output bench, ss, nominal, schematic).
