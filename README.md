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

The figures below come from `signoff sim signoff/aalis.toml BENCH --corner C` runs of the schematic netlists on this commit's circuits (each bench includes the bias cell and the blocks it names; every netlist carries junction areas and estimated wire loads, nothing is extracted). "Model" marks a figure of the phase-domain model whose parameters were measured by transistor runs in the same bench run. Figures at ss and ff that no such run made are left blank here; CI (`make test`) runs every bench at every corner.

| Row | Limit | tt | ss | ff | Bench, netlist |
|---|---|---|---|---|---|
| vco_low | ≤ 3.85 GHz | 3.655 met | | 3.828 met | vco, schematic |
| vco_high | ≥ 4.03 GHz | 4.248 met | | 4.453 met | vco, schematic |
| vco_overlap | ≥ 40 MHz | 88.7 met | | 107.8 met | vco, schematic |
| vco_max | ≤ 5.0 GHz | 4.261 met | | 4.472 met | vco, schematic |
| divider_count | 0 cycles | 0 met | 0 met | 0 met | divider, schematic |
| modulus_timing | ≥ 0 ps | 394 met | 224 met | 501 met | divider, schematic |
| bias_startup | ≤ 2 µs | 0.592 met | 0.569 met | 0.568 met | bias, schematic |
| tune_monitor | ≤ 50 mV | 5.2 met (5 samples) | | | monitor, schematic |
| static_phase_error | ≤ 40 ps | 13.1 met (5 samples) | | 7.9 met (5 samples) | pump, schematic |
| spur | ≤ −40 dBc | −89.1 met | | −92.9 met | spur, schematic |
| duty_cycle | 48 to 52% | 49.71 to 50.03 met (5 samples) | | | output, schematic |
| bandwidth_low | ≥ 1.2 MHz | 1.83 met | 1.76 met | 1.78 met | model, on transistor block runs |
| bandwidth_high | ≤ 3.0 MHz | 3.17 missed | 2.79 met | 3.35 missed | model, on transistor block runs |
| phase_margin | ≥ 55° | 63.0 met | 63.1 met | 62.9 met | model, on transistor block runs |
| band_search | ≥ 0 MHz | 62.5 met | 41.8 met | 42.7 met | model, on transistor block runs |
| lock_time | ≤ 20 µs | 13.3 met | 13.3 met | 13.3 met | model, on transistor block runs |
| jitter | ≤ 1.5 ps | not estimated | | | model (make noise not built) |
LOOP_ROWS

Random jitter and the jitter budget are not estimated yet (`make noise` is not built), so the jitter rows stand in signoff/pending. The loop bench records the CPU time of each of its runs:

CPU_TABLE

## Tools and set-up

The project needs ngspice 45 with OSDI, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3 with numpy, scipy, matplotlib and pytest, and `signoff`, the sign-off command installed on the design machines. `signoff run signoff/aalis.toml` runs every bench at every corner and judges each figure against the specification's limits. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending.

On a fresh machine two commands do all the set-up and the main work:

| Command | Does |
|---|---|
| `make loop` | the loop bench at one corner (CORNER=tt N=32 by default): block measurements, the settling run and the transistor run |
| `make test` | the Python tests, then `signoff run` on every configuration in signoff/ |

`make plots` redraws the lock transient from the last loop bench run, and `python3 -m benches.vco --plot FILE` the tuning curves from a vco bench run's tuning.csv. The make targets tables, noise, loop-full, prescaler-gds and datasheet are not built yet and fail with a message.

## Layout

| Folder | Holds |
|---|---|
| circuits/ | one subcircuit a block, and the top level pll.sp |
| benches/ | ngspice decks and Python command benches, one a bench name |
| aalis/ | measurement code, the phase-domain loop model, the band search and the loop runs |
| tests/ | pytest tests; tests/cases/ holds inputs the project wrote |
| signoff/ | the configuration, the specification's limits and the pending list |
| doc/ | the design review, design failure notes and plots |
