# Counters: transient overshoot beyond 1.32 V at ff

At ff (vdd = 1.26 V, −40 °C) the steady levels of every counters node lie between vss and vdd, but clock and input edges kick floating nodes beyond the rails: the node between the two input PMOS of each TSPC register rises up to 0.25 V above vdd as clk turns the upper one off, and the inner nodes of NMOS stacks fall to −0.45 V in the NAND3 that sets the terminal count register. The worst device sees 1.70 V between drain and source for a few picoseconds, and 154 of the 261 devices exceed 1.32 V at some instant, most by less than 0.1 V (divider bench deck with a 5.0 GHz input and N = 32, ff, schematic, scanned over every terminal pair after power-up). This is charge injection and capacitive coupling into nodes that hold only junction capacitance, and it is not yet mended. The candidates are a different order of the inputs in the worst stacks and a small capacitance on their inner nodes, judged by the same scan.
