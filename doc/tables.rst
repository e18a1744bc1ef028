Sizing tables
=============

The sizing tables hold the kit's devices as the blocks use them: sg13_lv_nmos and sg13_lv_pmos by gm/ID, npn13G2 by collector current density, and a CML gate of the prescaler's kind by tail current. ``make tables`` runs the command bench ``tables`` of tables/tables.toml through ``signoff sim`` at tt, ss and ff, two corners at a time, so each sweep gets the corner's model sections, temperature, vdd and vcc from signoff's header exactly as the benches do. The devices are the kit's schematic models with no layout and no wire load. ``make test`` runs ``make tables`` before signoff, so CI builds the tables on every landing. The script is aalis/tables.py, and its sweep writes one CSV a table and corner into build/tables, named ``NAME_CORNER.csv``. Its first line is a comment that names the run, the corner, its temperature and its supplies.

``make tables`` fails when an ngspice run fails or aborts, when a table comes out empty or a row does not parse, when the sweeps do not span their range, when an edge of the CML gate is missing, or when the transit frequency of the MOS model disagrees with an ac run by more than 5%. After the three corners the same module draws the plots in doc/plots from the CSVs.

MOS tables
----------

sg13_lv_nmos_CORNER.csv and sg13_lv_pmos_CORNER.csv hold one device of w = 5 um in one finger at each of eight lengths (0.13, 0.18, 0.25, 0.35, 0.5, 1, 2 and 4 um). Source and bulk are at 0 V, the drain at vdd/2 of the corner, and the gate is swept from 0 V to vdd in 10 mV steps. The pmos is swept with negative voltages and its table gives magnitudes, so it reads as the nmos does. Drain current, gm, gds, threshold and fug are operating-point variables of the PSP model, and the other columns are derived from them.

.. list-table::
   :header-rows: 1

   * - Column
     - Unit
     - Content
   * - l_um
     - um
     - Drawn length
   * - vds_v
     - V
     - Drain voltage, vdd/2
   * - vgs_v
     - V
     - Gate voltage
   * - vth_v
     - V
     - Threshold of the model at that bias (vth)
   * - vov_v
     - V
     - vgs_v − vth_v
   * - id_ua
     - uA
     - Drain current
   * - id_w_ua_um
     - uA/um
     - Drain current per um of width
   * - gm_id_1_v
     - 1/V
     - gm/ID
   * - ft_ghz
     - GHz
     - Transit frequency, the model's fug (gm over 2π times the total gate capacitance)
   * - gm_gds
     - 
     - Intrinsic gain gm/gds

At vgs = vdd each device also gets an ac run, and the frequency at which its short-circuit current gain falls to 5, times 5, must match fug within 5%. In the run of the key figures below the largest gap was 0.48%.

npn13G2 table
-------------

npn13g2_CORNER.csv holds one npn13G2 of Nx = 1, whose emitter is 0.07 × 0.90 um (0.063 um²), with emitter and substrate at 0 V and the collector at 0.9 V (a CML pair near vcb = 0) or 1.5 V (close to the model's vce_max of 1.6 V). A dc sweep of vbe from 0.45 V to 1.15 V in 2.5 mV steps is followed by one ac run at each point kept. Rows run from 0.01 mA/um² up to 3 mA, the collector current to which the model card is valid for Nx = 1. Self-heating is on, as in the kit's default.

.. list-table::
   :header-rows: 1

   * - Column
     - Unit
     - Content
   * - vce_v
     - V
     - Collector voltage
   * - vbe_v
     - V
     - Applied base voltage
   * - ic_ua
     - uA
     - Collector current
   * - jc_ma_um2
     - mA/um²
     - Collector current over the emitter area
   * - beta
     - 
     - Ic/Ib
   * - gm_ms
     - mS
     - \|ic/vbe\| at 10 MHz, which includes the emitter and base resistances
   * - ft_ghz
     - GHz
     - 5 times the frequency at which \|h21\| falls to 5, with the collector held by its source
   * - tau_ps
     - ps
     - 1/(2π ft), the transit delay from emitter to collector

Every node of this deck carries a 1 TΩ shunt. Without it the operating point of an ac run at 125 °C stalls on the self-heating node at low current. The shunt changes beta by under 0.3% in the lowest rows, and ft not measurably.

CML gate table
--------------

cml_CORNER.csv holds the delay of a CML gate against its tail current. The gate is a pair of npn13G2 of Nx = 1 with an ideal tail source and rppd loads of 1 um width. The load length gives 0.3 V at the tail current from the kit's nominal rppd values (260 Ω per square, 35 Ω at each end), which is 3.6 um and 1 kΩ at 300 uA, the load of the prescaler's latches. Each output also carries the collector and base of a hold pair whose tail device is off, as in a latch that tracks. Four gates form a chain: the first is driven by 0.3 V steps with 20 ps edges, the second is timed, and the third and fourth load it. All eleven chains run in one transient of 600 ps with steps of at most 0.2 ps. The delay is taken between the zero crossings of the differential input and output of the second gate.

.. list-table::
   :header-rows: 1

   * - Column
     - Unit
     - Content
   * - tail_ua
     - uA
     - Tail current (100 to 1200)
   * - load_ohm
     - Ω
     - Nominal load resistance
   * - load_l_um
     - um
     - Load length at 1 um width
   * - swing_v
     - V
     - Output swing of one side, half the differential peak to peak
   * - delay_rise_ps
     - ps
     - Delay of the rising differential edge
   * - delay_fall_ps
     - ps
     - Delay of the falling differential edge
   * - delay_ps
     - ps
     - Mean of the two

The swing follows the rppd corners, so it is 0.33 V at ss and 0.27 V at ff for the same drawn load.

Reading a row
-------------

A device is looked up by its current density and length, not by its width. For example, the pump's down source carries 140 uA in w = 140 um at l = 1 um, which is 1 uA/um. The row of sg13_lv_nmos_tt.csv with l_um 1 nearest that density has vgs 0.28 V, id_w 0.98 uA/um, gm/ID 18.3 /V and an overdrive of 0.04 V, so the device is in moderate inversion and its saturation voltage is near 2/(gm/ID), 0.11 V. A CML pair at 300 uA on one emitter runs at 4.76 mA/um², and the nearest row of npn13g2_tt.csv (vce 0.9 V, vbe 0.8275 V, 4.85 mA/um²) gives ft 196 GHz. The values of a row hold at the table's own bias, vds = vdd/2 or the stated vce, so a device far from that bias needs a margin or a run of its own. The sizing notes in circuits/prescaler.sp, charge_pump.sp and pfd.sp cite rows in this form: ``(tables: FILE, key values)``.

Key figures
-----------

The figures below come from one run of ``make tables``, with schematic devices, on 2026-12-21. Where a figure falls between rows it is interpolated on a logarithmic axis of current density.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Corner (temperature, vdd, vcc)
     - 25 °C, 1.2 V, 2.5 V
     - 125 °C, 1.14 V, 2.375 V
     - −40 °C, 1.26 V, 2.625 V
   * - npn13G2 peak ft at vce 0.9 V (GHz)
     - 347
     - 238
     - 487
   * - Jc of the peak ft at vce 0.9 V (mA/um²)
     - 39.8
     - 32.5
     - 41.7
   * - npn13G2 peak ft at vce 1.5 V (GHz)
     - 360
     - 258
     - 498
   * - ft at 4.76 mA/um², 300 uA on Nx = 1 (GHz)
     - 194
     - 132
     - 279
   * - ft at 1.59 mA/um², 100 uA on Nx = 1 (GHz)
     - 96.6
     - 64.4
     - 141
   * - CML gate delay at 300 uA (ps)
     - 14.9
     - 19.7
     - 11.6
   * - CML gate swing at 300 uA (V)
     - 0.298
     - 0.329
     - 0.270
   * - CML gate delay at 1200 uA (ps)
     - 4.60
     - 6.05
     - 3.59
   * - sg13_lv_nmos ft, l 0.13 um, vgs = vdd (GHz)
     - 69.0
     - 49.3
     - 82.8
   * - sg13_lv_nmos id/w, l 0.13 um, vgs = vdd (uA/um)
     - 406
     - 259
     - 575
   * - sg13_lv_nmos gm/ID at 1 uA/um, l 1 um (1/V)
     - 18.2
     - 13.5
     - 22.9
   * - sg13_lv_pmos ft, l 0.13 um, vgs = vdd (GHz)
     - 32.2
     - 24.6
     - 42.4
   * - sg13_lv_pmos id/w, l 0.13 um, vgs = vdd (uA/um)
     - 167
     - 111
     - 257
   * - sg13_lv_pmos gm/ID at 1 uA/um, l 1 um (1/V)
     - 11.4
     - 9.35
     - 13.3

The peak ft of npn13G2 lies near 40 mA/um², about 2.5 mA on one emitter. The prescaler's pairs run at about an eighth of that density, on the smallest emitter there is, so a shorter gate delay can only come from a larger tail current. The CML gate still takes 19.7 ps at ss, well inside the 125 ps half period of a 4 GHz clock.

Plots
-----

The plots show all three corners and are drawn by ``python3 -m aalis.tables plot`` from the CSVs of the run above. The MOS plots show the lengths 0.13, 0.5 and 2 um from 0.001 uA/um upward.

.. figure:: plots/table_mos_gm_id.png
   :width: 100%

   gm/ID against current density, sg13_lv_nmos and sg13_lv_pmos, vds = vdd/2.

.. figure:: plots/table_mos_ft.png
   :width: 100%

   Transit frequency against gm/ID, sg13_lv_nmos and sg13_lv_pmos, vds = vdd/2.

.. figure:: plots/table_mos_gain.png
   :width: 100%

   Intrinsic gain against gm/ID, sg13_lv_nmos and sg13_lv_pmos, vds = vdd/2.

.. figure:: plots/table_npn13g2_ft.png
   :width: 100%

   Transit frequency of npn13G2 (Nx = 1) against collector current density at vce 0.9 V and 1.5 V, with the densities of 100 uA and 300 uA on one emitter marked.

.. figure:: plots/table_cml_delay.png
   :width: 100%

   CML gate delay against tail current, with the prescaler's 300 uA marked.
