# Bias: slow ramp stopped with a step too small

In the 100 µs ramp at ff the transient stopped with "timestep too small" at about vcc = 1.4 V, where the core starts regeneratively and the diode stack node moves quickly while carrying almost no current. A 0.2 pF capacitor on the stack node removed it at the three corners with a 100 ns maximum step. Running the bench at the crossings (ss at −40 °C, ff at 125 °C with the ss supplies) showed the same stop with a 100 ns step in the slow ramp and a 5 ns step elsewhere, and a 1 TΩ rshunt only moved the failure to ff. The bench therefore limits the step to 50 ns in the slow ramp and 2 ns in the other cases, which passed at every corner and crossing tried, with and without the kit's self-heating.

The later case with vdd and enable up first and vcc in 100 µs stopped the same way at ss, 32 ns into the vdd ramp, with the 50 ns step. That case now runs with a 2 ns maximum step throughout (about 2 minutes of CPU at ss), and met at ss.
