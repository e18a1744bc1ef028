# output_buffer: gate and flip-flop nodes kicked past the rails

The first gated output_buffer passed every figure of the output bench at tt but one: lv_max_output was 1.381 V at xmngate_clock (output bench, gate case with trim from 0 V, tt, schematic). The series node gate_mid of the gate's nand floated once q fell and was kicked 0.18 V below ground, so the upper nmos saw vdd plus the kick. The nand stack in the flip-flop and the nor that makes q behaved the same way when enable fell: master_mid reached −0.175 V and q_mid 1.437 V at ff. Each floating stack node now has a device that holds it while its gate input is off (xmpgate_mid, xmpmaster_mid, xmnq_mid and their copies in the second stage).

The pass-gate flip-flop then set the figure: master, slave and the local clock overshot the rails by 0.04 to 0.11 V at tt. About 10 fF of MOS capacitance on master and slave and on clock and clock_b took the largest voltage at ff from 1.437 V to 1.327 V (output bench, ff, nominal, schematic). Larger clock inverters made it worse (1.363 V), because their own Miller kick grew with them. That left 1.327 V at ff and up to 1.369 V where vdd is 1.26 V at the supply crossings, with master_keep 0.11 V over vdd at slow_cold (−40 °C, vcc 2.375 V, vdd 1.26 V). Three kicks set these figures:

- Trimmed's own Miller kick on gated_b and on the copy's copy_gated_b, about 60 mV either way at ff and 75 mV at slow_cold.
- The minimum inverters that drive master_keep, slave_keep and their second-stage copies kick their outputs, which carry little more than a pass gate's drain.
- When enable rises, sync_mid and q_mid rise within 60 ps and lift slave and late_slave by 65 mV through the 4 µm series pmos.

An nmos load is only a capacitor while its node is high, so a kick below ground goes past it. gated_b and copy_gated_b now carry 6 fF and 3 fF of cap_cmim, which acts both ways and keeps the copy at half scale. Each keeper output carries about 5 fF of nmos, slave and late_slave carry 15 fF instead of 10 fF, and master and late_master also carry a 10 fF pmos to vdd. This pmos was added once master fell 72 mV below ground in one ff mismatch sample. The largest lv voltage is then 1.316 V at ff and at most 1.317 V in the five ff mismatch samples, and 1.239 V at ss (output bench, ff and ss, nominal and samples, schematic).

This is not yet enough at slow_cold (−40 °C, vcc 2.375 V, vdd 1.26 V), where the figure is 1.329 V against 1.368 V before (output bench of the crossings, schematic). It is now set by threshold at xmn1, which the note on threshold over vdd at the start of the cold record describes. gated_b and copy_gated_b reached 61 and 63 mV there, so they now carry 12 fF and 6 fF of cap_cmim, which holds both to 53 mV (output bench of the crossings, slow_cold at −40 °C, vcc 2.375 V and vdd 1.26 V, nominal, schematic). Trimmed still reaches 60 mV.
