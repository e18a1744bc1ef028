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

RESULTS_TABLE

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
