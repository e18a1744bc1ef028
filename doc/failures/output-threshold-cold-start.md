# output_buffer: threshold over vdd at the start of the cold record

At −40 °C and vdd 1.26 V, run from slow_cold (ss, vcc 2.375 V), lv_max_output is 1.329 V at xmn1 in the gate case with trim from vdd (output bench of the crossings, nominal, schematic). threshold is 69 mV over vdd at the record's first point at 3 ns and falls below vdd by 4 ns.

The operating point leaves the dividers' latches balanced, and their fall into a state about 0.24 ns later steps stage_n up by about 0.28 V. threshold follows trim only through xrtrim, 5 ns with the coupling capacitor, so at 3 ns it still carries most of that step on top of a level near vdd. trim itself is at 0.91 V then, because the charge of xcint (0.8 pF), which the bench starts at vdd, pulls the preset node up to 0.84 V against the two copies of the first inverter. The figure therefore depends on how fast the preset brings trim and threshold to mid-range.

Three changes were tried, each at the same crossing (output bench of the crossings, slow_cold at −40 °C, vcc 2.375 V and vdd 1.26 V, nominal, schematic):

| Change | threshold over vdd | Largest lv voltage | Other results |
|---|---|---|---|
| none | 69 mV | 1.329 V at xmn1 | |
| a pass gate that joins threshold to trim while enable is low | none, 0.17 V below vdd at most | 1.344 V at xmngate_clock, with the wider master pass gates of that run | at ss gated_edges was 2 in the nominal run and in sample 1, where the gate cut a 179 ps pulse 2.15 ns after clk_en fell, and the duty case's operating point failed in the bias cell in samples 3 and 4 (output bench, ss, nominal and five samples, schematic) |
| xrtrim 45 kOhm instead of 50 kOhm | 52 mV | 1.321 V at xmntrim_clock | trimmed 61 mV over vdd |
| preset inverters and their four switches twice as wide | 40 mV | 1.323 V at xmntrim_clock | trimmed 63 mV over vdd. With a further 6 fF of cap_cmim on trimmed, the duty case's start failed in the bias cell in ss samples 1 and 3 (output bench, ss, schematic) |

None of them is kept. The last two move the figure to trimmed, which is kicked about 60 mV past vdd at this crossing in every variant, so both threshold and trimmed must be mended together, and every such change must be checked against the operating points of the ss mismatch samples, which fail in the bias cell whenever the preset or the integrator's start is changed. This is not fixed yet.
