# AALIS

AALIS is a 4 GHz integer-N charge-pump PLL for IHP SG13G2, the general clock generator of a system on chip. A cross-coupled npn13G2 LC oscillator is locked to a 125 MHz reference through a pulse-swallow divider, and two CML /2 stages and a duty-cycle-corrected output stage deliver a 1 GHz CMOS clock (968.75 MHz at N = 31) to the clock spine. The HBT blocks run from vcc = 2.5 V and the CMOS blocks from vdd = 1.2 V. The oscillator has 16 bands of a binary-weighted bank, with the estimated wiring and plate capacitance of its tank in its schematic, and its varactors are biased from taps that follow neither supply. A controller on the reference clock starts the bias and the oscillator, calibrates the band, detects lock and its loss, and holds the registers. The controller raises clk_en at lock and lowers it when lock is lost, and a gate in the output stage holds clk_out low while clk_en is low, so no pulse reaches the clock spine before lock. The output stage's duty trim runs only while the oscillator is enabled.

```
ref 125 MHz --> pfd --up/dn--> charge_pump --> loop_filter --vtune--> vco <--> coil
                 ^                                                     |  |
                 | fb                                                  |  +--> divide_by_two --> divide_by_two --> output_buffer --> clk_out 1 GHz
                 |                                                     v
              counters <-- cml_to_cmos <-- prescaler /4/5 <------------+
                 |                          ^
                 +-- mc --> cmos_to_cml ----+
bias (constant gm, start-up leg, bias_ok) --> every analog block
tune_monitor (vtune window) --> tune_low, tune_high
controller (ref domain; fb counted by a Gray counter) <--> bias_enable, vco_enable, hold, band[3:0], s, icp, locked, clk_en, registers
```

The prescaler divides by 5 while the swallow counter runs and by 4 after it, so N = 4P + S with P = 7 and S = 3 or 4. Each analog block is one subcircuit in circuits/, and circuits/pll.sp connects them with estimated wire loads. The prescaler is also drawn (layout/prescaler.py, below), and every bench that holds it simulates the capacitance-only extraction of its layout. The controller is synthesisable SystemVerilog in rtl/, one module a file (sequencer, band search, lock and loss-of-lock detection, register block; doc/controller.rst describes it). The kit's stock OpenROAD flow places and routes it in sg13g2 standard cells (flow/, below). The same band search is modelled in aalis/band_search.py, which the model bench runs on the bands measured at each corner.

## Results

Every figure in the table below comes from one run of `.ci/run` on a clean clone of main on 2026-12-22 under `taskset -c 0-3` (commit 274e343, with the 16-band oscillator, pump codes of 180 to 225 µA and the gated output; the commit after it writes this README from that run and changes no figure), which calls `make test` and so `signoff run` on signoff/aalis.toml and signoff/prescaler.toml. The prescaler is simulated from the capacitance-only extraction of its layout in every bench that holds it (vco, divider, spur, model and loop), and every other block from its schematic netlist: transistors with junction areas and estimated wire loads. signoff's own tables call such a mixed run schematic. The last line for aalis was SIGNOFF OPEN, since everything that failed stands in signoff/pending, and for the prescaler SIGNOFF PASS. Only SIGNOFF PASS is signed off. Where a row has mismatch samples, the range over its five samples is given. The bench of each row:

- vco, divider, bias, monitor, output, pump and spur: transistor runs of those blocks with their loads (`pump` holds the detector, pump, filter and oscillator; `spur` the pump's ripple on the oscillator's gain). The lv_max rows are the largest voltage between two terminals of any sg13_lv device of the bench's blocks over its runs.
- model: the phase-domain model, whose parameters (oscillator bands and gains, vtune capacitance, pump current at each tuning voltage, filter impedance, bias start-up) come from transistor runs made by the same bench at that corner. jitter is an estimate from simulated sensitivities and device noise (see below); lock_time is the controller's cold start in the model.
- loop: the settling run (lock, model_agreement) and the transistor run (transistor_count, transistor_correction, power), described below.
- logic: the controller's self-checking bench and its reset test in Icarus, with no corner.
- flow: the controller through the stock OpenROAD flow at the kit's slow and fast libraries, with no process corner of its own.

| Row | Limit | Unit | tt | ss | ff | Bench |
|---|---|---|---|---|---|---|
| lock_tt | ≤ 40 | ps | 28.92 met |  |  | loop |
| lock | ≤ 40 | ps | 28.92 met | 9.61 met | 14.23 met | loop |
| transistor_count | ≤ 0 | cycles | 0 met | 0 met | 0 met | loop |
| transistor_correction | ≥ 1 |  | 1 met | 1 met | 1 met | loop |
| model_agreement | ≤ 20 | % | 5.568 met | 4.273 met | 7.347 met | loop |
| power | ≤ 60 | mW | 35.94 met |  |  | loop |
| static_phase_error | ≤ 40 | ps | 2.629 to 13.68 met | 7.651 to 23.79 met | 0.6953 to 8.098 met | pump |
| spur | ≤ −40 | dBc | −81.48 met | −77.71 met | −85.44 met | spur |
| spur_stretch | ≤ −45 | dBc | −81.48 met | −77.71 met | −85.44 met | spur |
| vco_low | ≤ 3.85 | GHz | 3.626 met | 3.473 met | 3.801 met | vco |
| vco_high | ≥ 4.03 | GHz | 4.263 met | 4.094 met | 4.462 met | vco |
| vco_overlap | ≥ 40 | MHz | 80.48 met | 65.99 met | 96.2 met | vco |
| vco_max | ≤ 5 | GHz | 4.267 met | 4.095 met | 4.47 met | vco |
| vco_high_margin | ≥ 4.03 | GHz | 4.225 met | 4.057 met | 4.423 met | vco |
| vco_low_margin | ≤ 3.85 | GHz | 3.649 met | 3.496 met | 3.825 met | vco |
| vco_pushing_vcc | ≤ 30 | MHz/V | 5.055 met | 6.582 met | 6.284 met | vco |
| vco_pushing_vdd | ≤ 30 | MHz/V | 0.4667 met | 0.6784 met | 0.7944 met | vco |
| jitter | ≤ 1.5 | ps | 0.4693 met | 0.707 met | 0.3497 met | model |
| jitter_stretch | ≤ 1 | ps | 0.4693 met | 0.707 met | 0.3497 met | model |
| bandwidth_low | ≥ 1.2 | MHz | 1.665 met | 1.432 met | 1.762 met | model |
| bandwidth_high | ≤ 3 | MHz | 2.116 met | 2.047 met | 2.301 met | model |
| phase_margin | ≥ 55 | deg | 70.84 met | 70.99 met | 70.03 met | model |
| band_search | ≥ 0 | MHz | 39.1 met | 20.69 met | 46.24 met | model |
| lock_time | ≤ 20 | us | 16.06 met | 16.49 met | 15.74 met | model |
| duty_cycle | 48 to 52 | % | 49.64 to 50.84 met | 49.61 to 51.64 met | 49.42 to 50.48 met | output |
| output_gated_edges | ≤ 0 |  | 0 met | 0 met | 0 met | output |
| output_shortest_pulse | ≥ 400 | ps | 475.9 met | 465.3 met | 454.2 met | output |
| divider_count | ≤ 0 | cycles | 0 met | 0 met | 0 met | divider |
| modulus_timing | ≥ 0 | ps | 369.8 met | 197.7 met | 482.9 met | divider |
| divider_count_hot (125 °C, vcc 2.625 V, vdd 1.14 V) | ≤ 0 | cycles |  | 0 met |  | divider |
| divider_count_cold (-40 °C, vcc 2.375 V, vdd 1.26 V) | ≤ 0 | cycles |  |  | 0 met | divider |
| bias_startup | ≤ 2 | us | 0.5839 met | 0.5628 met | 0.5606 met | bias |
| tune_monitor | ≤ 50 | mV | 2.922 to 5.221 met | 12.44 to 17.92 met | 13.82 to 15.84 met | monitor |
| logic_bench | ≤ 0 |  | 0 met |  |  | logic |
| logic_reset | ≤ 0 |  | 0 met |  |  | logic |
| flow_setup_slack | ≥ 0 | ns | 0.889 met |  |  | flow |
| flow_hold_slack | ≥ 0 | ns | 0.095 met |  |  | flow |
| flow_violations | ≤ 0 |  | 0 met |  |  | flow |
| lv_max_vco | ≤ 1.32 | V | 1.208 met | 1.14 met | 1.273 met | vco |
| lv_max_divider | ≤ 1.32 | V | 1.596 missed | 1.504 missed | 1.652 missed | divider |
| lv_max_divider_hot (125 °C, vcc 2.625 V, vdd 1.14 V) | ≤ 1.32 | V |  | 1.504 missed |  | divider |
| lv_max_pump | ≤ 1.32 | V | 1.252 met | 1.189 met | 1.312 met | pump |
| lv_max_bias | ≤ 1.32 | V | 1.232 met | 1.173 met | 1.292 met | bias |
| lv_max_output | ≤ 1.32 | V | 1.257 met | 1.24 met | 1.316 met | output |
| lv_max_monitor | ≤ 1.32 | V | 1.205 met | 1.146 met | 1.263 met | monitor |
| phase_margin_tt | ≥ 55 | deg | 70.84 met |  |  | model |

lv_max_divider and lv_max_divider_hot are missed: the TSPC counters' floating nodes are kicked past the rails for a few picoseconds by their clock. After three recorded attempts (doc/failures/divider-counter-overshoot.md and doc/failures/divider-static-counters.md) they stand in signoff/pending as out of reach, with their best figures. Beyond the three corners, `make crossings` runs every block's shortest bench at the cold and hot, passive-skewed and supply-crossed corners that the ranges allow, and doc/crossings.rst tables that run. Its row pump_lv_max_v_cold_high_vdd (ss, −40 °C, vdd 1.26 V, vcc 2.375 V) is missed at 1.339 V in `signoff sim` of the pump bench at that combination (schematic): three attempts took the detector's reset AND from 1.343 to 1.311 V, and the third is kept, but the detector's clock inverters still reach 1.339 V there (doc/failures/pfd-cold-high-vdd.md). It stands in signoff/pending too, as does output_shortest_pulse_ps at slow_cold (393.8 ps against at least 400 ps, output bench of the crossings, nominal, schematic), where the gate case raises clk_en while the duty trim still settles from vdd. The rows of the reference modes, the wide divider and the drawn oscillator are not built yet and stand in signoff/pending. No other row of either configuration is missed.

### Schematic and extracted prescaler

The rows whose benches hold the prescaler, where a figure moved between the CI run on the schematic prescaler (commit 5fa244b) and the CI run on its extraction (commit d99a33d), both before the detector's change of doc/failures/pfd-cold-high-vdd.md. Every other row of those benches (the oscillator's range, spur, bandwidth, phase margin, band search, lock time, counts and ratings) agrees within 0.1%.

| Row | Netlist | tt | ss | ff |
|---|---|---|---|---|
| modulus_timing (ps) | schematic | 401.0 | 235.1 | 508.6 |
| | extracted | 369.8 | 197.7 | 482.9 |
| jitter (ps, estimate) | schematic | 0.475 | 0.696 | 0.353 |
| | extracted | 0.479 | 0.699 | 0.357 |
| lock (ps) | schematic | 33.25 | 14.13 | 21.12 |
| | extracted | 33.27 | 14.09 | 21.11 |
| model_agreement (%) | schematic | 1.644 | 3.809 | 5.267 |
| | extracted | 1.655 | 3.815 | 5.298 |
| power (mW) | schematic | 35.21 | | |
| | extracted | 35.22 | | |

The prescaler's own wiring, 4 to 9 fF on each latch output and 25 fF on each clock trunk, costs 26 to 38 ps of the modulus margin. It also halves the slews at the prescaler's output and clock (8.4 against 14.1 V/ns and 7.5 against 15.8 V/ns in the model bench's stage lines at tt, N = 32), which raises their timing noise from 153 to 258 fs and from 64 to 135 fs an edge. The total jitter rises by only 4 fs at tt, because the converter's amplifier and the counters give most of the divider chain's noise.

### Jitter by source

Random jitter is an estimate from simulated sensitivities and device noise, not a transient measurement: the oscillator's impulse sensitivity from charge kicks in one transient of the oscillator with its loads and .noise of the tank at the cycle's bias points; the pump and detector from .noise in the locked state, weighted by their on-time; the filter's resistors from .noise; the dividers and the output path from .noise at each stage's switching point divided by its slew. Each source goes through the closed loop at the reset pump code and is integrated from 10 kHz to 62.5 MHz. The reference source is excluded. At tt (model bench of the CI run at 6ed7a69, with eight bands and pump codes of 140 to 170 µA, extracted prescaler), in ps rms:

| Source | N = 31 | N = 32 |
|---|---|---|
| oscillator (tank devices through the impulse sensitivity) | 0.150 | 0.145 |
| detector and pump | 0.178 | 0.182 |
| filter resistors | 0.126 | 0.130 |
| dividers to the detector (prescaler, converter, counters, detector inputs) | 0.356 | 0.361 |
| output path (two /2 stages, output buffer) | 0.170 | 0.168 |
| total, root sum of squares | 0.475 | 0.479 |

At N = 32 the loop sat in band 2 at vtune 0.540 V, with Kvco 264 MHz/V, a pump current of 157.1 µA and a loop bandwidth of 2.13 MHz. The jitter row takes the worse N at each corner: 0.479 ps at tt, 0.700 ps at ss and 0.358 ps at ff, each from the model bench's own runs at that corner. The divider chain is the largest source at every corner, and within it the converter's amplifier and the counters give the most timing noise an edge (the model bench's stage lines at tt, ss and ff).

doc/plots/phase_noise_tt.png shows the phase noise at the oscillator by source from the model bench at tt of the CI run at 6ed7a69 (drawn by `python3 -m aalis.noise --plot`). doc/plots/lock_tt.png is that run's settling run at tt. `make noise CORNER=ss` runs the model bench at one corner and prints the same budget.

### Loop bench

The settling run holds the transistor detector, pump, filter, tuning monitor and bias cell around a behavioural oscillator and divider fitted to the same bench run's oscillator runs at that corner, starts from the preset codes with a 1 ns phase error, and runs until the error has settled. The transistor run is the whole IP on transistors (oscillator, coil, dividers, counters, detector, pump, filter, monitor, bias, output path and a clock-spine buffer) for ten reference cycles at a 2 ps step; it reads its count from the tank cycles between fb edges, its correction from the pump's net charge and from the phase change less the free-running drift, and its power from both supplies.

It starts from one start-up run at the same step, which it repeats exactly up to its first reference edge: the band is the one that band search chooses, its vtune comes from the chosen band's curve, measured at the band runs' 4 ps step and corrected to the transistor run's step by the trapezoidal rule's frequency error, and the start-up run is made again once at a corrected vtune only if its free-running frequency is more than 5 MHz from N·fref. A start-up run pauses at the fb edge that it waits for. When its first fb edge comes before the oscillator has settled, it is made again with a ref edge that clears the detector at that edge, and waits for the next one (doc/failures/loop-start-up-late-clear.md). The transistor run takes its start-up run's attempt and seeds its operating point with the start-up run's. Its first reference edge is placed 100 ps from lock, with the reference buffer's delay measured at the corner.

The 2 ps step was taken after two loop bench runs at tt (band 2, schematic) from start-up runs within 2.7 MHz of N·fref, one at 1 ps and one at 2 ps: the counts were 32 in each of ten cycles in both, the corrections had the right sign in both, the correction charge was 135.6 and 132.0 fC (2.7% apart), the phase change less the free-running drift −58.0 and −56.7 ps (2.2% apart), the drift −5.42 and −5.24 ps a cycle, the power 35.26 and 35.25 mW, and the transistor run took 1,009 and 656 CPU-seconds (doc/failures/loop-cpu-time.md).

The transistor and settling runs of the CI run at 6ed7a69, with eight bands and pump codes of 140 to 170 µA. The transistor run holds the extracted prescaler, and the settling run holds no prescaler. Errors are ref against fb at the detector, the correction's phase change has the free-running drift taken off, and the CPU time is that of each ngspice run the bench waited for, with the other benches sharing the 8 cores:

| | tt | ss | ff |
|---|---|---|---|
| band, start-up vtune | 2, 0.5307 V | 0, 0.6479 V | 5, 0.5526 V |
| reference buffer delay | 89.2 ps | 111.3 ps | 75.5 ps |
| start-up runs, first settled fb edge | 1, 7.744 ns | 2 (an early edge at 7.150 ns cleared), 15.151 ns | 1, 7.653 ns |
| start-up run from N·fref | +2.62 MHz | +0.40 MHz | +2.53 MHz |
| counts over ten cycles | 32 each | 32 each | 32 each |
| error, first and last cycle | 100.0 to −4.9 ps | 100.0 to 13.3 ps | 100.0 to 6.8 ps |
| free-running drift a cycle | −5.26 ps | −0.82 ps | −5.07 ps |
| pump's net charge, phase change | 128.5 fC, −52.3 ps | 132.6 fC, −78.5 ps | 142.7 fC, −42.5 ps |
| power, both supplies | 35.22 mW | 27.71 mW | 42.79 mW |
| settled error (settling run) | 33.09 ps | 8.16 ps | 20.88 ps |
| CPU: settling, transistor, start-up, block runs | 255, 443, 97, 44 s | 275, 481, 275, 58 s | 217, 509, 168, 53 s |
| bench wall time | 15.5 min | 19.6 min | 18.2 min |

Alone on the machine (`signoff sim signoff/aalis.toml loop --corner tt` on commit 465abf3, before the detector's change, extracted prescaler) the bench took 12.0 minutes at tt, with 311, 586, 92 and 58 CPU-seconds in the same four groups, and the same figures: lock 33.27 ps, count 0, correction 1, model agreement 1.66%, power 35.22 mW. Only the power at tt is a row (the specification sets power at the typical corner).

### Controller bench

The controller's bench (`make logic`, or the logic bench in CI) runs the synthesisable RTL in Icarus under cocotb and closes its loops around the project's own Python model: the oscillator, the divider and the tuning monitor are the phase-domain model fed with band tables in tests/cases/, typed in from vco bench runs at tt, ss and ff. In the CI run above all 21 cases passed (failures = 0): cold start for N = 31 and 32 on each corner's table, a target above and below every band (cal_fail with hold left on), both end bands, the retry in both halves of the bank, vcc late, fb stopped while locked, fb at 161 MHz, a refused write, a change of N while locked, a band override, the registers, an overshoot before lock and a window loss while locked. From cold start the controller declared lock after 1,442 to 1,737 reference cycles (11.5 to 13.9 µs) on the six tables, and the model's lock_time for the same case, the later of that declaration and the phase error staying within 40 ps for 256 cycles, was 12.9 to 15.2 µs. The reset test drives X on every input until reset and found no unknown output bit after it (unknown_outputs = 0). Yosys mapped the controller to 1,080 sg13g2 standard cells with no latch.

### Prescaler layout

The prescaler is the one drawn block. `make prescaler-gds` runs layout/prescaler.py in the machine's KLayout Python (`$PYTHON_EXE`), which places the kit's npn13G2 and rppd PCells at the sizes of circuits/prescaler.sp and draws every wire by coordinates into build/prescaler.gds. The cell is a row of tiles 12.6 µm wide between a vcc rail at the top and a vss rail with substrate ties at the bottom, each 2 µm of Metal1, Metal2 and Metal3. Each gate and latch tile holds its load resistors, its pairs in two columns mirrored about the tile's axis (hold, track and clock pairs in a latch, upper and lower pairs in a gate), its tail transistor and its tail resistor, all in the same places, and the substrate rings of neighbouring transistors abut. From the input end the row holds the reference diode, the clock followers, then g3, m3, s3, g1, m1, s1, m2, s2 and the q2 followers, so that each gate and latch drives its neighbour through a channel under the track pairs. Only the followers' outputs and the ports run along the row, on a bus over the load resistors: q2_low_p and q2_low_n on Metal2, mc_p and mc_n (in at the left end) and out_p and out_n (out at the right end) on Metal4. clock_p and clock_n are two Metal4 trunks under the clock pairs, with the same drop to every clock pair, and iref_cml has Metal5 to itself. Every port is labelled on its metal in the top cell. The schematic prescaler had no estimated wire loads inside it, so the extraction adds its wiring to what the benches simulated. The estimated loads of circuits/pll.sp and the benches on div_p, div_n, mc_p, mc_n, pre_p and pre_n stay, because they stand for the routes between blocks, outside the cell's pins.

![prescaler layout](doc/plots/prescaler_layout.png)

signoff/prescaler.toml judges the drawn cell alone: no error in the kit's KLayout deck, an LVS match of its 90 devices and 9 ports, and the row prescaler_modulus on its capacitance-only extraction in the divider bench, with the converters, counters, bias cell and detector from their schematics. In the CI run above it ended SIGNOFF PASS:

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| prescaler_modulus, extracted | ≥ 0 ps | 369.8 met | 197.7 met | 482.9 met |

The cell measures 132.3 by 46.6 µm, and signoff gives its area (prescaler.area_um2) as 6,186.5 µm² and its wiring capacitance (prescaler.wiring_fF) as 326.6 fF. Of that, 201 fF lies between vss and the other nets and 47 fF between vcc and the rest. Each q2_low line carries 28 to 29 fF, each clock trunk 25 fF and iref_cml 23 fF, all of them driven by followers or a reference. A gate or latch output carries 4 to 9 fF. Each stage's crossed output runs a tile further than its straight one, so that side carries about 3.5 fF more. The planted layout fault (tests/faults/layout-slave-clock-swapped.patch) lands ff1's slave clock drops on the master's trunks, and LVS catches it.

### Controller flow

`make flow` and the flow bench run flow/run.sh, which takes the controller of rtl/ through the stock OpenROAD flow scripts of the machine (`$FLOW_HOME`, platform ihp-sg13g2) with the project's flow/config.mk and flow/constraint.sdc. ref_clk is constrained at 125 MHz with its half-cycle paths into the falling-edge sampler, fb at 161 MHz, the Gray count's crossing into ref_clk by a bound of half an fb period, the SoC's bus inputs and every output with 40% of the period each way, and a 5% derate. The flow repairs and reports the slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) libraries together, with the clock tree's leaves at a fanout of 8, tracks on the cells' grid, a layer adjustment of 0.3 and no decap fill. The bench reads the worst slack of each corner, the router's DRC count, the antenna check and the unrouted nets from the flow's own reports, and fails when one is missing or does not parse. doc/controller.rst gives the settings and constraints in full. In the CI run above:

| Figure | slow (1.08 V, 125 °C) | fast (1.32 V, −40 °C) |
|---|---|---|
| worst setup slack (row flow_setup_slack, the worse corner) | 0.842 ns | 2.880 ns |
| worst hold slack (row flow_hold_slack, the worse corner) | 0.234 ns | 0.098 ns |
| power at 125 MHz (report_power, default activity, fb at 161 MHz) | 1.93 mW | 2.96 mW |

The routed controller holds 1,602 standard cells without fill, 183 of them flip-flops, in a core of 53,568 µm² at 43.6% utilisation, with no routing DRC violation, no antenna violation and no unrouted net (flow_violations = 0). The flow took 279 s of wall time and 6.2 CPU-minutes on two cores. The bench prints the fast corner's power, the higher of the two; the slow corner's, 1.93 mW, was read from the same run's 6_finish.rpt.

### Whole loop on transistors

`make loop-full CORNER=…` presets the loop as the loop bench does and then runs the whole IP on transistors for 40 reference cycles after the settling run's 1 ns phase step, at a 2 ps step. It was run once at each corner on commit 2d8d3ec, before the detector's change of doc/failures/pfd-cold-high-vdd.md, and doc/loop_full.rst keeps the record:

| | tt | ss | ff |
|---|---|---|---|
| CPU time a simulated microsecond (measured) | 4,042 s | 4,019 s | 4,891 s |
| span and CPU time of the run (measured) | 328 ns, 1,327 s | 336 ns, 1,349 s | 328 ns, 1,605 s |
| phase error, first and last cycle (measured) | 1000.0 to −168.0 ps | 1000.0 to −106.6 ps | 999.9 to −178.9 ps |
| count error (measured) | 0 | 0 | 0 |
| model's error at the last cycle (model) | −111.5 ps | −87.8 ps | −134.6 ps |
| model's time to settle within 2 ps (model) | 2.00 µs | 2.36 µs | 1.64 µs |
| CPU time to settle fully on transistors (projected) | 2.3 h | 2.7 h | 2.2 h |

A full settle on transistors would take over two hours of CPU time a corner, beyond the 30 minutes a corner past which the specification lets the settling run and the ten-cycle transistor run stand in its place. The run follows the linear model within 3.4 to 7.5% of the first error over the 40 cycles (doc/plots/loop_full.png).

### Sizing tables and datasheet

`make tables` sweeps sg13_lv_nmos, sg13_lv_pmos and npn13G2 at tt, ss and ff through `signoff sim` (tables/tables.toml), so each sweep gets its corner's models from signoff's header, and writes gm/ID, ft, intrinsic gain and current density against gate voltage and length for the MOS devices, ft, gm and delays against collector current density for npn13G2, and a CML gate's delay against its tail current, as CSV in build/tables (doc/tables.rst). The sizing notes of the prescaler, the pump and the detector cite the rows that set their sizes. At the prescaler's 300 µA tail a CML gate takes 14.9 ps at tt, 19.7 ps at ss and 11.6 ps at ff (make tables, schematic devices).

`make datasheet` writes doc/datasheet.rst, the IP's reference manual, from the last signoff run of each configuration in build/signoff: pins, registers, operating conditions, every row at every corner and supply crossing with its limit, margin and provenance, jitter by source, power and area by block, and the plots. It fails when a configuration's values or report are missing. `make test` runs it last, and the committed datasheet comes from the CI run of commit cd26c8f (CI time, below), whose figures are those of the table above.

## CI time

The last .ci/run was made on a clean clone of commit cd26c8f with an empty HOME on all eight cores, where signoff's lock check found its locked copies. It took 38.3 minutes of wall time and 200.4 CPU-minutes, as GNU time measured `make test`, exited 0 and ended SIGNOFF OPEN for aalis (everything that failed stands in signoff/pending) and SIGNOFF PASS for the prescaler, with the lock check passed and the three planted faults caught (473 s). The CPU time is 0.4 minutes over the 200 CPU-minutes that CI may take.

Two clean clones of commit 65f33d1, on all eight cores, took 36.5 minutes and 192.0 CPU-minutes (lock check passed, faults caught in 428 s) and 35.7 minutes and 188.3 CPU-minutes (in a folder without the locked copies, so the lock check had nothing to compare), with the same verdicts otherwise. After 36d1998, commits 65f33d1 and cd26c8f change only documents, comments, the datasheet's text, its generator's code and its tests, and all three runs gave every figure of values.csv exactly as the runs below. The benches' runs took 3 to 15% less time in the 35.7-minute run than in the four-core run of 274e343 (loop 57.8 against 64.2 minutes, output 32.0 against 37.8, model 26.4 against 28.9, from the times of their files) on the same circuits and benches, so CI's CPU time moves by up to about a tenth with the state of the machine, between 188 and 209 CPU-minutes over these five runs, and it is not yet within its budget with any margin (doc/failures/ci-cpu-over-budget.md).

Before that, .ci/run was made on a clean clone of commit 274e343 with an empty HOME under `taskset -c 0-3`, so on four of the machine's eight cores. It took 74.8 minutes of wall time and 208.7 CPU-minutes, as GNU time measured `make test`, exited 0 and ended SIGNOFF OPEN for aalis (everything that failed stands in signoff/pending) and SIGNOFF PASS for the prescaler. The three planted faults were caught (467 s). The CPU time is 8.7 minutes over the 200 CPU-minutes that CI may take: the gated output bench took 37.8 minutes against 11.4 before the gate, its duty case now running to 74 ns (doc/failures/output-duty-window.md), and the loop bench's ss run 29.1 minutes against 25.2, while the spur bench fell from past its time-out to 10.1 minutes (doc/failures/spur-ff-charge-step.md).

The same design was run on all eight cores: .ci/run on a clean clone of commit 36d1998 (which changes only documents after 274e343) with an empty HOME took 39.7 minutes of wall time and 208.6 CPU-minutes, exited 0 with the same verdicts, and gave every figure of values.csv exactly as the four-core run did. The loop bench's ss run took 28.5 minutes there.

Wall time of each bench's runs in the four-core run of 274e343, from the times of their files (one ngspice at a time in each run, one run a core, so wall time is close to CPU time), against the budget of the plan. Each bench's time-out is at least three times its longest run:

| Bench | Runs | Minutes | Longest run | Time-out | Budget (CPU-minutes) |
|---|---|---|---|---|---|
| loop | tt, ss, ff | 64.2 | 29.1 (ss) | 90 | 55 |
| output | tt, ss, ff, five mismatch samples each | 37.8 | 2.6 | 30 | 16 |
| model | tt, ss, ff | 28.9 | 11.5 (ss) | 45 | 28 |
| vco | tt, ss, ff | 16.5 | 7.1 (ss) | 30 | 28 with the extracted oscillator |
| pump | tt, ss, ff, five mismatch samples each | 14.2 | 1.6 | 30 | 18 |
| spur | tt, ss, ff | 10.1 | 4.1 (ss) | 30 | 9 |
| divider | aalis (with both supply crossings), and the prescaler's configuration | 9.4 and 9.0 | 3.6 | 30 | 26 |
| flow, bias, monitor, logic | | 5.2, 2.7, 1.1, 0.6 | 5.2 | 30 | 11 |
| faults | filter (model, tt), converter (divider, hot crossing), controller (logic) | 10.3 | 7.7 | 45, 30, 30 | 9 |

## Tools and set-up

The project needs ngspice 45 with OSDI, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3 with venv (numpy, scipy, matplotlib, pytest and cocotb, which the Makefile installs into build/venv on first use), Icarus Verilog (iverilog and vvp), Yosys and OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME` for the controller, KLayout with its Python module in the machine's `$PYTHON_EXE` for the prescaler's layout, Magic and Netgen for signoff's extraction and LVS, GNU time (/usr/bin/time) for CI's timing, and `signoff`, the sign-off command installed on the design machines. `signoff run signoff/aalis.toml` runs every bench at every corner and judges each figure against the specification's limits. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending. `.ci/run` installs make, python3-venv and time with apt where it can, checks the other tools, the flow scripts under `$FLOW_HOME` and the klayout module in `$PYTHON_EXE`, builds the venv, times `make test` and prints the pending list and the time at the end.

On a fresh machine two commands do all the set-up and the main work:

| Command | Does |
|---|---|
| `make loop` | the loop bench at one corner (CORNER=tt N=32 by default): the chosen band, the pump and filter at the lock voltage, the settling run and the transistor run; about 17 minutes at tt and 29 at ss, one core |
| `make test` | the Python tests, the sizing tables, `signoff run` on every configuration in signoff/, then the datasheet |

Other targets:

| Command | Does |
|---|---|
| `make logic` | the controller's bench, reset test and synthesis |
| `make noise CORNER=ss` | the model bench at one corner, its jitter budget by source and doc/plots/phase_noise_CORNER.png |
| `make crossings` | every block's shortest bench at the corners beyond tt, ss and ff (doc/crossings.rst); outside CI |
| `make plots` | the lock transient (doc/plots/lock_tt.png) from the last loop bench run in build/signoff |
| `make band-tables` | the vco bench at tt, ss and ff, and the logic bench's band tables in tests/cases copied from those runs |
| `make prescaler-gds` | the prescaler's layout, build/prescaler.gds, from layout/prescaler.py (`make test` runs it first) |
| `make prescaler-plot` | doc/plots/prescaler_layout.png, drawn from that GDS by KLayout in batch (layout/plot.py) |
| `make flow` | the controller through the stock OpenROAD flow into build/flow, and its slack, violations, cells, area and power (also the flow bench of `make test`) |
| `make tables` | the gm/ID and delay tables of sg13_lv and npn13G2 at tt, ss and ff into build/tables, and their plots in doc/plots (`make test` runs it) |
| `make loop-full CORNER=ss` | the closed loop wholly on transistors for 40 reference cycles after a 1 ns step, timed; its record goes to doc/loop_full/ and doc/loop_full.rst; outside CI, about 25 minutes a corner |
| `make datasheet` | doc/datasheet.rst from the last signoff run of each configuration; it fails when a configuration has no values (`make test` runs it last) |

`python3 -m benches.vco --plot FILE` draws the tuning curves from a vco bench run's tuning.csv.

## Layout

| Folder | Holds |
|---|---|
| circuits/ | one subcircuit a block, and the top level pll.sp |
| rtl/ | the controller, one SystemVerilog module a file |
| layout/ | the prescaler's layout script and the script that draws its plot |
| benches/ | ngspice decks and Python command benches, one a bench name |
| aalis/ | measurement code, the phase-domain loop model, the band search, cold start, noise estimates and the loop runs |
| tests/ | pytest tests; tests/cases/ holds inputs the project wrote (band tables typed in from vco runs, short decks and logs), tests/logic/ the controller's cocotb cases and reset test, tests/faults/ the planted faults |
| signoff/ | the configurations (aalis.toml for the whole IP, prescaler.toml for the drawn prescaler), the specification's limits and the pending list |
| crossings/ | the configuration of `make crossings` |
| flow/ | the controller's OpenROAD flow script, design configuration, SDC, Tcl hooks and report reader |
| tables/ | the configuration of `make tables` |
| loop_full/ | the configuration of `make loop-full` |
| doc/ | the datasheet, the controller, the oscillator, the tables, the crossings, the whole-loop record, the design review, design failure notes and plots |
