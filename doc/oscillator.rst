Oscillator
==========

The oscillator (circuits/vco.sp) is a cross-coupled npn13G2 pair on a 1.2 nH centre-tapped coil, with a tail of four mirrored devices, MOS varactors coupled to the tank through cap_cmim, a 4-bit binary cap_cmim bank and two CML buffers, one to the prescaler and one to the output path. Code 0 of band[3:0] is the fastest band, and every set bit adds capacitance.

Tank and bank
-------------

Each bank bit is a pair of cap_cmim from the tank nodes to an nmos switch, biased off at about 0.62 V from a vcc divider and pulled to vss when its bit is set. The least significant bit carries 58 fF a side, about 38 MHz at 4 GHz. For a given capacitance the frequency moves with its cube, so the slower bands would tune up to a third less than the faster ones. Two varactor groups on the middle tap therefore join the tank as band3 and band2 rise, the band3 group twice the band2 group. While its bit is low, a group's pmos shorts its two gates together and the tank sees only its coupling capacitors. When the group joins, it takes away part of that capacitance, so the band3 and band2 capacitors carry 31 and 14 fF a side more than eight and four least significant bits.

Until the cell is drawn, each tank node carries 48 fF of estimated route (about 320 µm at 0.15 fF/µm) and 9.2 fF of plate parasitic, which the cap_cmim model leaves to extraction. The subcircuit parameter tank_margin (farads, default 0) adds to or takes from the route on each tank node, and the bench uses it for the margin rows.

Varactor bias
-------------

The varactor gates are biased from three taps at 1.08, 0.84 and 0.60 V. An npn copy of the 100 µA reference, through a cascoded pmos mirror on vcc, drives an rppd string, so the taps follow neither supply, and since the bias cell sets its currents against rppd the product stays flat over temperature. Each tap reaches its varactor gates through 400 kΩ and 5 pF, a pole at 80 kHz. A pmos across each filter resistor conducts while enable is low and opens when enable rises. At the top level that enable also starts the bias cell, whose reference current the taps carry, so the taps charge through the filters during the first band counts (controller document, Band search).

Bench
-----

The vco bench (benches/vco.py, a command bench) runs the bias cell, the oscillator with its coil, the prescaler and divide_by_two as loads and the top level's wire loads, one ngspice run at a time. Each run reads the tank after 2.25 ns over 1.5 ns, starting from the whole fixture's operating point found once at the middle code.

.. list-table:: Runs of the vco bench at one corner
   :header-rows: 1

   * - Runs
     - Points
     - Figures
   * - tuning
     - every band at 0.25 V, vdd/2 and vdd − 0.25 V
     - f_low_ghz, f_high_ghz, overlap_mhz, kvco, band steps, reach_margin_mhz, power, swings, tuning.csv
   * - rails
     - band 0 at vtune = 0 and vdd
     - f_max_ghz
   * - margins
     - band 0 at vdd − 0.25 V with tank_margin = 40 fF, band 15 at 0.25 V with −40 fF
     - f_high_plus40f_ghz, f_low_minus40f_ghz
   * - pushing
     - bands 0, 8 and 15 at the corner's vdd/2, each supply 50 mV up and down
     - pushing_vcc_mhz_v, pushing_vdd_mhz_v
   * - vtune AC
     - band 0 at the window's ends
     - vtune_cap_low_pf, vtune_cap_high_pf

lv_max_v and npn_vce_max_v cover the tuning, rail and margin runs, and npn_forced_vce_max_v the tails, the buffer sinks and the tap current's copy. The pushing runs step the supplies beyond the corner and are left out of the ratings. ``python3 -m benches.vco --tables RUN_TT RUN_SS RUN_FF`` copies each corner's tuning.csv into tests/cases/bands_CORNER.csv for the logic bench, and ``make band-tables`` runs the three corners first.

Results
-------

vco bench on commit d12ee5f, schematic oscillator with the extracted prescaler, ``signoff sim signoff/aalis.toml vco --corner tt,ss,ff``:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - f_low_ghz
     - ≤ 3.85
     - 3.626
     - 3.474
     - 3.801
   * - f_high_ghz
     - ≥ 4.03
     - 4.263
     - 4.094
     - 4.462
   * - f_low_minus40f_ghz
     - ≤ 3.85
     - 3.649
     - 3.496
     - 3.826
   * - f_high_plus40f_ghz
     - ≥ 4.03
     - 4.225
     - 4.057
     - 4.423
   * - overlap_mhz
     - ≥ 40
     - 80.5
     - 66.0
     - 96.2
   * - f_max_ghz
     - ≤ 5.0
     - 4.267
     - 4.095
     - 4.470
   * - Kvco (MHz/V)
     -
     - 150 to 196
     - 130 to 195
     - 165 to 199
   * - band step (MHz)
     -
     - 22 to 46
     - 24 to 45
     - 22 to 47
   * - reach_margin_mhz
     -
     - 22.1
     - 11.0
     - 29.4
   * - pushing_vcc_mhz_v
     - ≤ 30
     - 5.05
     - 6.58
     - 6.28
   * - pushing_vdd_mhz_v
     - ≤ 30
     - 0.47
     - 0.68
     - 0.79
   * - lv_max_v
     - ≤ 1.32
     - 1.208
     - 1.140
     - 1.273
   * - npn_forced_vce_max_v
     -
     - 1.31
     - 1.29
     - 1.42
   * - tank amplitude (V)
     -
     - 0.45 to 0.54
     - 0.30 to 0.36
     - 0.59 to 0.72
   * - vco_power_mw
     -
     - 15.8
     - 11.5
     - 19.8
   * - CPU seconds
     -
     - 253
     - 419
     - 305

No run needed a second attempt. npn_vce_max_v, 1.75 V at ff, is set by the buffer pairs, whose bases a follower drives.

At the two supply crossings (crossings/crossings.toml, vco bench on commit e9e252f, schematic oscillator with the extracted prescaler), every vco row holds:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - hot crossing (ss, 125 °C, vcc 2.625 V, vdd 1.14 V)
     - cold crossing (ff, −40 °C, vcc 2.375 V, vdd 1.26 V)
   * - f_low_ghz
     - ≤ 3.85
     - 3.472
     - 3.802
   * - f_high_ghz
     - ≥ 4.03
     - 4.092
     - 4.461
   * - f_low_minus40f_ghz
     - ≤ 3.85
     - 3.495
     - 3.826
   * - f_high_plus40f_ghz
     - ≥ 4.03
     - 4.055
     - 4.423
   * - overlap_mhz
     - ≥ 40
     - 65.8
     - 96.6
   * - pushing_vcc_mhz_v
     - ≤ 30
     - 29.0
     - 5.2
   * - pushing_vdd_mhz_v
     - ≤ 30
     - 0.42
     - 0.76
   * - lv_max_v
     - ≤ 1.32
     - 1.140
     - 1.274
   * - npn_forced_vce_max_v
     -
     - 1.52
     - 1.18

The vcc pushing at the hot crossing comes from the reference current itself. In an operating point of the bench there, iref_vco's node moves by 2.2 mV for 100 mV of vcc (2.575 to 2.675 V), the copied current by about 1% and tap0 by 11.8 mV, which the varactors turn into about 22 MHz/V. At ss, with vcc at 2.375 V, the same pushing is 6.6 MHz/V.
