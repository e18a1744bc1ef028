# Noise: edge and CMOS stage runs without an operating point

In the development runs of the noise estimate at tt (schematic), two of the divider and output stage runs stopped before any analysis. The divider path's edge transient (converter, counters, cmos_to_cml and detector from a prescaler-rate sine) failed its operating point on the default solver with a singular matrix at a cmos_to_cml cascode, and the CMOS threshold sweeps, which forced internal nodes of the whole converter, counters, detector and output buffer, fell back to a transient operating point that was still running after 160 CPU-seconds and was stopped. Cause: cmos_to_cml's cascode bias and the counters' dynamic registers have no well-conditioned DC state from the supplies on the default solver, and a TSPC register held with one internal node forced leaves other nodes floating. Fix: the edge transients run under KLU, as the divider bench does, because they need no .noise, and the CMOS stage deck holds only each block's last inverter, built from the block's own device lines, with its input on a bench source and the gates it drives in the block or the next one as its load. That deck has no bias cell and no register, so its sweeps and .noise converge at once.
