# output bench: steps too small at the dividers' first edges

Three settings of the output bench stopped with "timestep too small" in the bias cell or the first divider.

- A sine source delayed to the oscillator's start (its TD) stopped every gate case 80 ps after the start at ss, and at tt with 20 ps steps. The start now grows the swing from the held state to the full sine over 1 ns in a behavioural source, which ran at tt, ss and ff.
- Without capacitance on the bias lines, the bias cell's core stopped at the dividers' first edges after a stopped input at tt. The bench now carries the top level's estimated wire loads on iref_vco, iref_cml, iref_output and iref_pump, and output_buffer bypasses iref_output with 1 pF, which also let the duty case at ff run at 12.5 ps.
- Maximum steps of 12.5 and 10 ps still stopped in the bias cell in three of five tt mismatch samples (output bench, tt, mismatch samples 1 to 3, schematic). At 6.25 ps every case ran, and a whole run took 32.7 s of CPU against 46 s at 12.5 ps, because each longer step needed more Newton iterations. Every case now runs at 6.25 ps.
