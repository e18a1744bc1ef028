# Divider: npn above the 1.6 V model-card rating

The divider bench's scan of its npn (prescaler and both level converters) over tt, ss, ff, the two supply crossings, ss at −40 °C and ff at 125 °C with vdd at 1.14 V (schematic) found four pairs above the kit model card's 1.6 V, each with its base driven from a low impedance. The table gives the largest vce seen and where.

| Devices | Largest vce | Run | Base drive |
|---|---|---|---|
| cmos_to_cml xqcp, xqcn (cascodes) | 1.89 V | ss, 125 °C, vcc 2.625 V, vdd 1.14 V | two-diode stack at 70 to 180 µA, about 0.5 kΩ, with 96 fF |
| prescaler xqg1bn, xqg3bn (gate lower pairs) | 1.88 V | ss, −40 °C, vcc 2.375 V, vdd 1.14 V | emitter followers at 200 µA, about 0.13 kΩ |
| prescaler xqq2ps, xqq2ns (follower sinks) | 1.72 V | ss, 125 °C, vcc 2.625 V, vdd 1.14 V | iref_cml, three diode-connected references with 2 kΩ emitters in parallel, about 0.75 kΩ |
| prescaler xqckps, xqckns (clock follower sinks) | 1.69 V | ss, 125 °C, vcc 2.625 V, vdd 1.14 V | iref_cml, as above |

No other npn of these blocks passed 1.6 V in those runs.
