# AALIS

AALIS is a 4 GHz integer-N charge-pump PLL for IHP SG13G2, the general clock generator of a system on chip. A cross-coupled npn13G2 LC oscillator is locked to a 125 MHz reference through a pulse-swallow divider, and two CML /2 stages and a duty-cycle-corrected output stage deliver a 1 GHz CMOS clock (968.75 MHz at N = 31) to the clock spine. The HBT blocks run from vcc = 2.5 V and the CMOS blocks from vdd = 1.2 V.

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
```

The prescaler divides by 5 while the swallow counter runs and by 4 after it, so N = 4P + S with P = 7 and S = 3 or 4. Each block is one subcircuit in circuits/, and circuits/pll.sp connects them with estimated wire loads. The controller (sequencer, band search, lock detection and registers) is not built yet. Its band search is modelled in aalis/band_search.py, which the model bench runs on the bands measured at each corner.

## Results

Every figure below comes from one run of `.ci/run` (which calls `make test`, and so `signoff run signoff/aalis.toml`) on a clean clone on 2026-12-20, on the schematic netlists: every block as transistors with junction areas and estimated wire loads, nothing drawn or extracted. Its last line was SIGNOFF OPEN: everything that failed stands in signoff/pending. Only SIGNOFF PASS is signed off. "Model" marks a figure of the phase-domain model whose parameters (oscillator bands and gains, vtune capacitance, pump current, filter impedance) were measured by transistor runs in the same bench run at that corner. Where a row has mismatch samples, the range over its five samples is given.

| Row | Limit | tt | ss | ff | Bench, netlist |
|---|---|---|---|---|---|
| vco_low | ≤ 3.85 GHz | 3.655 met | 3.500 met | 3.828 met | vco, schematic |
| vco_high | ≥ 4.03 GHz | 4.248 met | 4.059 met | 4.453 met | vco, schematic |
| vco_overlap | ≥ 40 MHz | 88.7 met | 69.9 met | 107.8 met | vco, schematic |
| vco_max | ≤ 5.0 GHz | 4.261 met | 4.072 met | 4.472 met | vco, schematic |
| divider_count | 0 cycles | 0 met | 0 met | 0 met | divider, schematic |
| modulus_timing | ≥ 0 ps | 394 met | 224 met | 501 met | divider, schematic |
| bias_startup | ≤ 2 µs | 0.592 met | 0.569 met | 0.568 met | bias, schematic |
| tune_monitor | ≤ 50 mV | 2.9 to 5.2 met | 12.4 to 17.9 met | 13.8 to 15.8 met | monitor, schematic |
| static_phase_error | ≤ 40 ps | 7.1 to 13.1 met | 8.5 to 24.2 met | 3.8 to 7.9 met | pump, schematic |
| spur | ≤ −40 dBc | −89.1 met | −85.9 met | −92.9 met | spur, schematic |
| duty_cycle | 48 to 52% | 49.71 to 50.03 met | 49.77 to 50.25 met | 49.70 to 49.97 met | output, schematic |
| bandwidth_low | ≥ 1.2 MHz | 1.83 met | 1.76 met | 1.78 met | model, on the schematic block runs |
| bandwidth_high | ≤ 3.0 MHz | 3.17 missed | 2.79 met | 3.35 missed | model, on the schematic block runs |
| phase_margin | ≥ 55° | 63.0 met | 63.1 met | 62.9 met | model, on the schematic block runs |
| band_search | ≥ 0 MHz | 62.5 met | 41.8 met | 42.7 met | model, on the schematic block runs |
| lock_time | ≤ 20 µs | 13.3 met | 13.3 met | 13.3 met | model, on the schematic block runs |
| jitter | ≤ 1.5 ps | not estimated | not estimated | not estimated | model; the noise runs are not built |
| lock_tt | ≤ 40 ps | 18.3 met | | | loop, settling run, schematic |
| lock | ≤ 40 ps | 18.3 met | 21.9 met | no value | loop, settling run, schematic |
| transistor_count | 0 cycles | 0 met | 0 met | no value | loop, transistor run, schematic |
| transistor_correction | 1 | 1 met | 1 met | no value | loop, transistor run, schematic |
| model_agreement | ≤ 20% | 2.3 met | 6.1 met | no value | loop, settling run against the model |
| power | ≤ 60 mW | 35.2 met | | | loop, transistor run, schematic |

The settling run holds the transistor detector, pump, filter, tuning monitor and bias cell around a behavioural oscillator and divider fitted to the same bench run's oscillator runs at that corner; the transistor run is the whole IP on transistors (oscillator, coil, dividers, counters, detector, pump, filter, monitor, bias, output path and a clock-spine buffer) for ten reference cycles at a 1 ps step, and reads its count from the tank cycles between fb edges, its correction from the pump's net charge and the phase change less the free-running drift, and its power from both supplies. At tt it started 49 ps from lock (errors 49.0 to 28.4 ps over ten cycles, 32 tank cycles in each), at ss 26 ps (26.3 to −52.5 ps, a free-running drift of −5.9 ps a cycle taken off), not the 100 ps aimed at: the reference buffer's delay is about 90 ps from the start of the source edge to its mid-swing, against the 40 ps the bench assumes (see doc/failures/loop-reference-delay.md). At ff the loop bench stopped in its preset search (doc/failures/loop-preset-ff.md), so the loop rows have no ff value; they stand in signoff/pending. bandwidth_high is missed at tt and ff (see signoff/pending); random jitter is not estimated yet, and when it is, it will be an estimate from simulated sensitivities and device noise.

CPU time of the loop bench's runs, in seconds, from the same CI run (8 cores shared with the other benches):

| Corner | Settling run | Transistor run | Start-up runs (three at the transistor run's step) | Block runs (oscillator, pump, filter) | Bench wall time |
|---|---|---|---|---|---|
| tt | 454 | 1905 | 1270 | 615 | about 53 min |
| ss | 497 | 1941 | 1548 | 1301 | about 60 min |
| ff | no value | no value | stopped in the preset search | | |

The whole of .ci/run took 93 minutes on 8 cores, over the 30 minutes aimed at; the loop bench's three corners run last and take most of it.

## Tools and set-up

The project needs ngspice 45 with OSDI, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3 with venv (the Makefile installs numpy, scipy, matplotlib and pytest into build/venv on first use), and `signoff`, the sign-off command installed on the design machines. `signoff run signoff/aalis.toml` runs every bench at every corner and judges each figure against the specification's limits. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending.

On a fresh machine two commands do all the set-up and the main work:

| Command | Does |
|---|---|
| `make loop` | the loop bench at one corner (CORNER=tt N=32 by default): block measurements, the settling run and the transistor run; about an hour on a busy 8-core machine |
| `make test` | the Python tests, then `signoff run` on every configuration in signoff/ |

`make plots` redraws the lock transient (doc/plots/lock_tt.png, from the tt settling run of the CI run above) from the last loop bench run, and `python3 -m benches.vco --plot FILE` the tuning curves from a vco bench run's tuning.csv. The make targets tables, noise, loop-full, prescaler-gds and datasheet are not built yet and fail with a message.

## Layout

| Folder | Holds |
|---|---|
| circuits/ | one subcircuit a block, and the top level pll.sp |
| benches/ | ngspice decks and Python command benches, one a bench name |
| aalis/ | measurement code, the phase-domain loop model, the band search and the loop runs |
| tests/ | pytest tests; tests/cases/ holds inputs the project wrote |
| signoff/ | the configuration, the specification's limits and the pending list |
| doc/ | the design review, design failure notes and plots |
