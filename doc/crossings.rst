Crossings
=========

CI runs every bench at the three corners of the specification (tt, ss and ff). The ranges of the specification allow more than those three: a slow process may be cold, a fast one hot at the low supply, the resistors and capacitors may sit at the other end from the transistors, and each supply may sit at either end of its 5% while the other sits at the opposite end. The configuration crossings/crossings.toml runs every block's shortest bench at four more corners and at the two supply crossings, and ``make crossings`` runs it. CI does not run it, because a block is checked there once a design rather than on every change. The two supply crossings are also rows of the main configuration on the divider bench (divider_count_hot, divider_count_cold and lv_max_divider_hot), so CI holds the divider at both.

.. list-table:: Corners beyond tt, ss and ff
   :header-rows: 1

   * - Name
     - MOS
     - npn
     - Resistors and capacitors
     - Temperature
     - vdd
     - vcc
   * - slow_cold
     - ss
     - wcs
     - wcs
     - −40 °C
     - 1.14 V
     - 2.375 V
   * - fast_hot_low
     - ff
     - bcs
     - bcs
     - 125 °C
     - 1.14 V
     - 2.375 V
   * - slow_passives_fast
     - ss
     - wcs
     - bcs
     - 125 °C
     - 1.14 V
     - 2.375 V
   * - fast_passives_slow
     - ff
     - bcs
     - wcs
     - −40 °C
     - 1.26 V
     - 2.625 V
   * - hot supply crossing
     - ss
     - wcs
     - wcs
     - 125 °C
     - 1.14 V
     - 2.625 V
   * - cold supply crossing
     - ff
     - bcs
     - bcs
     - −40 °C
     - 1.26 V
     - 2.375 V

The tuning monitor runs from vdd alone, so at the supply crossings it sees the ss and ff corners of the main configuration, and it has no supply-crossing rows.

Results
-------

The figures below come from one run of ``make crossings`` on the schematic netlists on 2026-12-21 (every block as transistors with junction areas and estimated wire loads). That run came before the prescaler was drawn. The configuration now simulates the prescaler's extraction, as the main one does, and the run has not been repeated on it. Static phase error, threshold error and duty cycle are for nominal devices, without mismatch samples.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - Limit
     - slow_cold
     - fast_hot_low
     - slow_passives_fast
     - fast_passives_slow
     - hot supply crossing
     - cold supply crossing
   * - vco, lowest frequency (GHz)
     - ≤ 3.85
     - 3.517
     - 3.827
     - 3.838
     - 3.489
     - 3.492
     - 3.839
   * - vco, highest frequency (GHz)
     - ≥ 4.03
     - 4.081
     - 4.410
     - 4.433
     - 4.076
     - 4.036
     - 4.466
   * - vco, least band overlap (MHz)
     - ≥ 40
     - 67.0
     - 82.0
     - 84.3
     - 92.9
     - 59.5
     - 106.1
   * - vco, highest frequency at any code (GHz)
     - ≤ 5.0
     - 4.082
     - 4.452
     - 4.452
     - 4.087
     - 4.071
     - 4.472
   * - vco, largest lv voltage (V)
     - ≤ 1.32
     - 1.156
     - 1.164
     - 1.152
     - 1.278
     - 1.234
     - 1.284
   * - divider, count error (cycles)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - divider, modulus margin (ps)
     - ≥ 0
     - 261
     - 439
     - 273
     - 483
     - 240
     - 505
   * - divider, largest lv voltage (V)
     - ≤ 1.32
     - 1.586 missed
     - 1.418 missed
     - 1.505 missed
     - 1.651 missed
     - 1.504 missed
     - 1.651 missed
   * - bias, start-up (µs)
     - ≤ 2
     - 0.879
     - 0.357
     - 0.394
     - 0.808
     - 0.558
     - 0.578
   * - bias, largest lv voltage (V)
     - ≤ 1.32
     - 1.164
     - 1.178
     - 1.189
     - 1.291
     - 1.221
     - 1.293
   * - pump, static phase error (ps)
     - ≤ 40
     - 13.4
     - 7.1
     - 18.9
     - 3.0
     - 16.9
     - 3.5
   * - pump, largest lv voltage (V)
     - ≤ 1.32
     - 1.250
     - 1.181
     - 1.190
     - 1.310
     - 1.189
     - 1.311
   * - monitor, threshold error (mV)
     - ≤ 50
     - 15.0
     - 14.9
     - 15.4
     - 12.3
     - as ss
     - as ff
   * - monitor, largest lv voltage (V)
     - ≤ 1.32
     - 1.147
     - 1.143
     - 1.146
     - 1.264
     - as ss
     - as ff
   * - output, duty cycle (%)
     - 48 to 52
     - 50.07
     - 49.85
     - 50.03
     - 49.93
     - 50.08
     - 49.90
   * - output, largest lv voltage (V)
     - ≤ 1.32
     - 1.179
     - 1.164
     - 1.169
     - 1.287
     - 1.168
     - 1.288

Every block ran at every crossing. Only the counters' overshoot misses, as it does at tt, ss and ff, and it stands in signoff/pending with its best figure (doc/failures/divider-counter-overshoot.md).

Mends made at the crossings
---------------------------

.. list-table::
   :header-rows: 1

   * - Block
     - Seen at
     - Cause and mend
   * - cml_to_cmos
     - hot supply crossing, no fb edge
     - The pair's gate level followed vcc while its loads followed vdd. The gates are now AC-coupled and biased from vdd (doc/failures/divider-converter-hot-crossing.md).
   * - cmos_to_cml
     - hot supply crossing, an off switch's drain at 1.43 V
     - The cascode bases followed vcc. They now sit two VBE above vss, with a bleed on each drain (doc/failures/divider-converter-off-drain.md).
   * - bias
     - hot supply crossing, the pump bench stopped
     - The vcc detector's npn saturated. Both detectors' PMOS mirrors are wider, so the collector stays within 0.3 V of the base (doc/failures/bias-detector-saturation.md).
   * - pump bench
     - slow_cold, no operating point
     - A fourth attempt in the charge runs' retry ladder (doc/failures/pump-bench-operating-point.md).

Ratings
-------

No sg13_lv device may see more than 1.32 V between two terminals. Every transistor bench prints the largest such voltage over its blocks (``lv_max_v``), and a row of the project's own holds each at 1.32 V at tt, ss and ff. Outside the counters, the largest seen at the crossings above is 1.311 V, in the detector at the cold supply crossing.

Two more combinations were run on single benches. The bias bench at ff and 125 °C with vdd 1.14 V and vcc 2.625 V gave 1.310 V and a largest npn vce of 1.589 V. The pump bench at ss and −40 °C with vdd 1.26 V and vcc 2.375 V gave 1.343 V in the detector's reset AND (xpfi2), above 1.32 V for 87 ps a cycle (nominal devices). After the mend in doc/failures/pfd-cold-high-vdd.md the reset AND reaches 1.311 V there, but the clock input inverters reach 1.339 V and ua 1.328 V, so the bench still reads 1.339 V. The row pump_lv_max_v_cold_high_vdd of crossings/crossings.toml holds the pump bench at this combination, the slow_cold corner with vdd at 1.26 V. The figures here come from signoff sim of the pump bench alone on the schematic netlists, and make crossings has not been run with that row.

The kit's model card rates npn13G2 at a collector-emitter voltage of 1.6 V. The plan allows more where the base is driven from a low impedance. The table lists every npn above 1.6 V in the crossing runs above and in the divider bench's own scan (doc/failures/divider-npn-rating.md).

.. list-table::
   :header-rows: 1

   * - Devices
     - Largest vce
     - Where
     - Base drive
   * - vco xqbdivp, xqbdivn, xqbclkp, xqbclkn (buffer pairs)
     - 1.76 V
     - slow_cold
     - emitter followers xqefp and xqefn at 0.35 mA, about 75 Ω
   * - vco xqt0 to xqt3 (tail sources)
     - 1.63 V
     - hot supply crossing
     - the mirror's base line, 2 kΩ from the diode reference, bypassed by 4 pF
   * - cmos_to_cml xqcp, xqcn (cascodes)
     - 1.89 V
     - hot supply crossing
     - two-diode stack at 70 to 180 µA, about 0.5 kΩ
   * - prescaler xqg1bn, xqg3bn (gate lower pairs)
     - 1.88 V
     - slow_cold
     - emitter followers at 200 µA, about 0.13 kΩ
   * - prescaler xqq2ps, xqq2ns, xqckps, xqckns (follower sinks)
     - 1.73 V
     - hot supply crossing
     - iref_cml, three diode-connected references in parallel, about 0.75 kΩ
   * - divide_by_two xqsourcep, xqsourcen (clock follower sinks)
     - 1.71 V
     - hot supply crossing
     - iref_cml, as above
   * - output_buffer xqsourcep, xqsourcen (input follower sinks)
     - 1.63 V
     - hot supply crossing
     - iref_output, one diode-connected reference with its 2 kΩ emitter resistor, about 2.3 kΩ

The bias cell has no npn above 1.6 V. Its ctat follower sat at 1.84 V while enable was low, with its base held only through a diode, and is now held from the cascode bias (doc/failures/bias-npn-rating.md). Its largest npn vce in the runs above is 1.568 V.
