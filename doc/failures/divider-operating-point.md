# Divider: no operating point with the counters connected

The divider bench first found no operating point at tt once the counters closed the loop through the prescaler and both converters, and gmin stepping, source stepping and the transient operating point all failed. A TSPC register has no DC state: with its clock low the output stage floats, and with it high the input stage does, so the solver met floating high-gain nodes inside a loop through the prescaler's latches. An rshunt of 100 MΩ, nodesets and initial conditions on the latches and registers, and a sine that starts at a peak each converged for one swallow code and failed for the other. The bench now feeds the counters from their own supply, which rises from 0 to vdd between 0.1 and 0.6 ns, so the operating point is found with the counters off. The operating point then converged at tt, ss and ff for both codes (scratch runs of the divider bench, schematic).
