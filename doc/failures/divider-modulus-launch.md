# Counters: mc launched late at a load

In the first version of the present counters the modulus register stored mc itself, so a load set mc through a second-stage branch, and mc rose only after y had discharged through three devices in series and the output pull-up had charged the next gates. At tt with a 5.0 GHz input this took 110 ps from the mc margin, 267 ps against 379 ps with the first counters (scratch run of the divider bench, tt, schematic). The register now stores mc low and takes the load in its first stage. At the load edge its y stays high, so mc rises through the output pull-down as soon as clk rises, which is the fastest path of a TSPC register.
